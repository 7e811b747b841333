Corner crossings
================

Besides the three sign-off corners, each block's shortest bench was run once, outside CI, at the two
crossings that the specification's ranges allow: slow process, cold and 1.62 V with low-resistance
and low-capacitance passives (ss_cold_lowrc), and fast process, hot and 1.62 V with high-resistance
and high-capacitance passives (ff_hot_162_highrc). The runs used ``signoff sim`` with two extra
corners in a development copy of the block configuration, on the schematics. No block stopped
working there. The misses below are the ones already listed at the slow corner.

=========================================== ===================== =====================
Figure (bench)                              ss_cold_lowrc         ff_hot_162_highrc
=========================================== ===================== =====================
POR release on a 1 ms ramp (blk_por)        1.567 V               1.568 V
POR_OK during brown-out (blk_por_brown)     0.08 mV               0.45 mV
VON drive loss at 1.62 V (blk_von)          0.02 %                1.58 %
off gate while the supply drops             0.08 mV               0.10 mV
(blk_von_drop)
shifter rise delay (blk_ls)                 6.35 ns               7.28 ns
shifter idle VNEG current (blk_ls)          4.5 nA                2.2 nA
clamp to 1 mV (blk_clamp)                   0.19 us               0.30 us
clamp leakage (blk_clamp)                   0.004 nA              0.51 nA
VNEG on the first ramp (blk_clamp_ramp)     5.41 mV               2.34 mV
IL and isolation at 1.9 GHz (switch)        0.59 dB, 43.7 dB      0.74 dB, 43.4 dB
H3 raw peak and H3 (h3)                     1.661 V, -79.5 dBc    1.654 V, -79.7 dBc
pump k at -1.14 V (blk_pump)                21.3 uA/V             29.9 uA/V
boost ramp to -1.14 V (blk_pump_start)      4.67 us               not run
plate edges on the supply ramp              0                     0
(blk_nov_power)
last plate edge after EN falls (blk_nov)    2.73 ns               1.75 ns
comparator LSB (blk_comp)                   1.135 mV              1.730 mV
trim reach below / above mid code           18.2 / 17.0 mV        27.9 / 25.8 mV
(blk_comp)
comparator delay at 1 mV (blk_comp)         3.48 ns               2.03 ns
divider rail error (blk_div)                2.9 mV                1.9 mV
reservoir (blk_cres)                        135.1 pF              171.4 pF
=========================================== ===================== =====================

Two results need a note. At ss_cold_lowrc the pump's k falls to 21.3 uA/V, because the flying caps
are at their low end while the switches are slow. The pump then still delivers 7.6 uA at -1.2 V
against 6 uA of load and divider, so the loop holds, with less margin than at slow. The trim's
reach at ss_cold_lowrc is the same as at slow and is listed there (comp_range_lo, comp_range_hi).
