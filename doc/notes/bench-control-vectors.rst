Bench vectors named like circuit nodes
======================================

Failure
-------
In the first ddlp bench the 1.98 V point repeated the 1.80 V results.

Cause
-----
A ``.control`` vector was named like a circuit node (``sup``). After the
first ``tran`` ngspice read the name as that node's waveform, not the vector.

Fix
---
Every bench names its control vectors so that no node has the same name.
