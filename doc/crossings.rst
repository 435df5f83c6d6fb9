Crossings
=========

The four locked corners pair slow process with low supply and high resistors, and fast process
with high supply and low resistors. The specification's ranges also allow the crossings below, at
which each block's shortest bench was run once, outside CI. `make crossings` runs them from
benches/crossings.toml, which is the converter's configuration with these four corners added, so
every figure comes from the same decks, extractors and seeds as in CI, with the drawn core
extracted and the other blocks as schematics.

============== ======= ====== ====== =========== ====================================
Corner         Process Supply Temp   Passives    Crossing
============== ======= ====== ====== =========== ====================================
ss_cold_low_rc ss      1.62 V -40 C  low         passives against transistors, slow
ff_hot_low_vdd ff      1.62 V 85 C   low         fast and hot at low supply
ff_hot_high_rc ff      1.98 V 85 C   high        passives against transistors, fast
sf_cold        sf      1.62 V -40 C  high        skewed process, slow nmos, cold
============== ======= ====== ====== =========== ====================================

The run was made with the tree at commit bdd9850, whose offset servo had a 4 um channel in its
input pair (W = 200 um). The pair was lengthened to 8 um (W = 100 um, the same area) afterwards,
to keep its tail clear of its load at ff_hot, and the crossings were not run again with it.

Results
-------

The worst value over the ten mismatch samples is given for linearity, and the worst over the
three temperatures (-40, 25 and 85 C) for the supply sweep.

=========================== ============== ============== ============== ============== ==========
Figure                      ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc sf_cold        Limit
=========================== ============== ============== ============== ============== ==========
phase_margin_deg            65.5           61.2           72.5           80.0           at least 45
loop_gain_db                83.0           64.9           74.7           58.9
dnl_lsb, 10 samples         0.352          0.240          0.234          0.272          0.5
inl_lsb, 10 samples         0.554          0.436          0.399          0.481          1.0
carry_offset_mv, worst      0.0018         0.285          0.204          0.018
fs_shift_lsb, worst         0.076          0.112          0.117          0.106          0.5
ratio_drift_pct             0.042          0.227          0.212          0.310          1.0
settle_up_ns                2.67           4.26           3.00           2.28           10
settle_down_ns              1.94           2.18           2.86           2.44           10
error_5ns_lsb               0.059          0.112          0.134          0.113
glitch_pvs                  8.02           11.19          11.34          7.41           15
skew_up_ps, skew_down_ps    +4, -1         -15, -17       -29, -19       +37, +68
=========================== ============== ============== ============== ============== ==========

The function bench, the whole converter from power-up through the clocked code sequence, was run
at ss_cold_low_rc alone. Its settled error from the endpoint line is 0.099 LSB, full scale is
1.999 mA and the zero-scale current 0.752 mA. The whole run took 135 minutes of wall time on two
cores (`make crossings`, the linearity samples being most of it).

Every binding row holds at every crossing, so no block was mended and no crossing is kept as a
corner of CI. The stretch INL row (0.5 LSB) is missed at ss_cold_low_rc, as it is at the locked
ss_cold corner. The bus offset change across a thermometer carry is largest at the fast and hot
crossings (0.29 mV at ff_hot_low_vdd), where the offset servo has the least headroom. At the
ladder's sensitivity of about 0.11 LSB per mV that is about 0.03 LSB of DNL.
