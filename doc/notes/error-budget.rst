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
The calibration copy now agrees with trsup (6.05 against 6.02 ps at 1.80 V,
0.5%), since both read settled edges at a tight tolerance (note on bench
tolerance). The dnl bench and the search both read each code on the first
edge after its code step. Over codes 0 to 63 that reading spans about 8 ps
less than the settled one at tt (373 against 381 ps), so the lines' own step
comes out 2% low. We suspect the blenders' disabled legs, whose inner nodes
float, so that an enable changed just before an edge moves their charge onto
the summing node. No run has isolated that yet.

Not fixed yet
-------------
The cause was found late. The fix belongs in the legs (inner nodes held when
a leg is disabled) or in the calibration procedure (the calibration copy
stepping its code just before each read edge, as the search does). Neither
was built or run, and the gain row stays open.
