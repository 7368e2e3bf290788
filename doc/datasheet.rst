======================
goujon all-digital PLL
======================

goujon synthesises 3.0 to 4.0 GHz in 250 MHz steps (N = 12 to 16) from a
250 MHz reference, in ASAP7 low-threshold FinFETs at 0.7 V (5 % either way)
from -40 to 125 C. A three-stage ring DCO with a 5-bit band bank and a 6-bit
fine array is divided by an E-TSPC 4/5 prescaler and TSPC counters, compared
with the buffered reference in a 16-stage TDC, and closed by the logic on the
reference clock, which searches the band, acquires phase, calibrates its loop
gain and tracks. The figures of every row at each corner are in the README's
table, each with the run that made it.

Wire loads
----------

Every local net of the analog blocks carries 0.15 fF times passive_scale
times wire_scale, which stands in for layout: no analog block is drawn on
this kit. The wire-load study (``make wire-study``) ran every bench of the
sign-off at tt, ss and ff with wire_scale = 1 and with wire_scale = 2, on the
schematics of commit b20b64a (two ``signoff run --only spec,goals``, 18:08 to
19:27 UTC on 2026-12-21, 176 and 171 CPU-minutes). The whole table, every row
nominal against doubled with its margin, follows this section.

With doubled wire loads the DCO's range, the prescaler, the TDC's offset
under mismatch, every model row (lock time, bandwidth, peaking and the jitter
estimate) and the analog power stay met at every corner. These rows are
missed:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Doubled, tt / ss / ff
     - Nominal, tt / ss / ff
   * - dco_fine_lsb_max (%)
     - at most 0.19
     - 0.2236 / 0.2376 / 0.2167
     - 0.1853 / 0.1857 / 0.1849
   * - dco_fine_lsb_min (%)
     - at least 0.13
     - 0.1379 / 0.1292 / 0.1376
     - 0.1449 / 0.1376 / 0.1443
   * - dco_mismatch_fine_lsb_max (%)
     - at most 0.30
     - 0.3044 / 0.3496 / 0.2905
     - 0.2731 / 0.2794 / 0.2807
   * - tdc_step (ps)
     - at most 10
     - 6.74 / 10.70 / 4.64
     - 5.47 / 7.81 / 3.76

The fine array's steps grow at its carries. At tt the largest steps of band 31
are 31 to 32 (0.2236 %), 15 to 16 and 7 to 8, where the nominal run's largest is
0.1817 % and not at a carry, while the band's mean step stays at 0.164 % (0.163 % doubled). Each
fine bit's local nets carry the same wire load whatever the bit's weight, so
the load weighs more on the small drivers than on the large ones and the
binary weights lose their ratio. That reading comes from the tables of this
study alone, and no run has tested it. The mismatch row misses for the same
reason, at the major carry. The TDC's stages slow by 23 to 37 %, so its step
at ss passes 10 ps. None of these is repaired yet: each needs the fine array's
or the delay line's devices resized, which moves the DCO's range, the loop
gain and the power, so every bench would have to run again.

The loop rows are not measured with doubled loads, because the loop bench
stopped at ff. Its eight-cycle transistor run held fine codes 35 and 34 for
fewer than the three cycles each that the bench needs to measure the fine step
under load, and the bench exits on that. The figures it printed before the
stop meet their rows. At tt and ss the lock wander was 19.56 and 23.36 ps, the
reference spur -53.11 and -51.68 dBc, the model comparison 9.90 and 8.62 % and
the analog power 4.685 and 2.865 mW. At ff the settling run read 30.41 ps,
-53.78 dBc and 11.78 %, and the lock run 7.687 mW.

.. include:: wire_study.rst
