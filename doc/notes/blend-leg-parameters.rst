Blender leg sizes that never reached the legs
=============================================

Failure
-------
``blend`` passed its leg sizes to ``blend_leg`` as leg_width, leg_length and
enable_width, while ``blend_leg`` declared in_width, in_length and en_width.
ngspice ignores an instance parameter that the subcircuit does not declare,
without a warning, so every leg of every blender ran at ``blend_leg``'s own
defaults: a 0.42/0.5 um input and a 0.42/0.15 um enable. The second stage
that the blender notes describe with 0.84/1 um inputs and 1.68 um enables
had the small legs in every run since the commit that moved the first stage
back to small legs, including the CI run of a fresh clone on 2026-12-23. The
second stage's 5.3 ps sigma in that run belongs to the small legs.

A one-line deck with an undeclared instance parameter confirmed the
behaviour on this machine's ngspice 45: the subcircuit took its default and
the log had no message.

Fix
---
``blend_leg`` now declares leg_width, leg_length and enable_width, the names
that ``blend`` passes, and their defaults are zero. A misspelt name then gives
a device of zero width, which the model refuses, instead of a plausible small
leg. Every ``blend`` instance passes its sizes.
