Error budget of a reading
=========================

At tt the macro reads +150 ps as DCCB - DCCA = 26 with a calibration step of
6.05 ps, so 157 ps and 1.21 LSB of error (macro bench, CI run of a fresh clone,
2026-12-23, extracted pair). The error splits as follows, each part from a
named run.

.. list-table::
   :header-rows: 1

   * - part
     - LSB
     - from
   * - gain: the lines' own end-point T_R (5.923 ps) against the calibration copy's (6.05 ps), 2.1%
     - 0.53
     - dnl bench, tt; macro bench, tt
   * - INL at code 26 against the end points, -0.41 LSB, which lowers the path's own step over codes 0 to 26 to 5.83 ps
     - 0.42
     - dnl bench, tt; the macro bench's own_ps reads 5.83 ps too
   * - quantisation: the search stops at the first flipped decision, so 25.74 own steps read as 26
     - 0.26
     - macro bench, tt
   * - offset: the macro runs nominal devices, and the paths are equal at equal codes
     - within the quantisation
     - pdet bench, nominal offset (pdet_offset row)

The sum, 1.21 LSB, is the macro's err_lsb. The macro's gain row
(gain_err_pct) compares the leading path's own step over the codes of the
search with the calibration copy's, so it holds the gain and the INL parts
together: 3.6% at tt, 3.3% at ss_cold and 1.7% at ss_hot, against 2%.

Cause
-----
The calibration copy agrees with trsup (6.05 against 6.02 ps at 1.80 V,
0.5%), since both read settled edges at a tight tolerance (note on bench
tolerance). The dnl bench and the search both read each code on the first
edge after its code step. Over codes 0 to 63 that reading spans about 8 ps
less than the settled one at tt (373 against 381 ps), so the lines' own step
comes out 2% low.

We first suspected the blenders' disabled legs. Their inner nodes do float:
after each input edge nint sits about 0.3 V below ground and pint about
0.35 V above vdd, and both drift back over tens of nanoseconds. A scratch
bench then timed four dcdl copies on a steady 1.80 V supply at tt (extracted
pair, 4 um first-stage restore, 10 ns low time, ngspice on the netlist of ``signoff sim
signoff/bigpico.toml history``, 2026-12-23), each with its code either held
or stepped 8.6 ns before the read edge:

.. list-table::
   :header-rows: 1

   * - code
     - held
     - first edge after the step
   * - 56 (from 55)
     - 3827.77 ps
     - 3827.77 ps
   * - 63 (from 62)
     - 3870.74 ps
     - 3870.74 ps

The two readings agree to within 0.01 ps, with and without holding the disabled legs'
inner nodes at the rails, so a code step before an edge moves nothing in a
line on a steady supply. The legs are not the cause.

What differs is the supply. The macro's paths, and so the dnl bench and the
search, run on the gated rail behind the header, while the calibration copy,
trsup and the history bench run on vdd. The supply step bench showed that a
path's T_R follows the supply during the edge's flight closely (attempt
record on the supply step), so a droop of the gated rail during each edge
pair is our next suspect. It has not been run.

Not fixed yet
-------------
The gain row stays open. The attempts are listed in the attempt record on
the gain.
