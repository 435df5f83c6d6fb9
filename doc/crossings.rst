Crossings
=========

The four locked corners pair slow process with low supply and high resistors, and fast process
with high supply and low resistors. The specification's ranges also allow the crossings below, at
which each block's shortest bench was run once, outside CI. `make crossings` runs them from
benches/crossings.toml, which is the converter's configuration with these five corners added, so
every figure comes from the same decks, extractors and seeds as in CI, with the drawn core
extracted and the other blocks as schematics.

============== ======= ====== ====== =========== ====================================
Corner         Process Supply Temp   Passives    Crossing
============== ======= ====== ====== =========== ====================================
ss_cold_low_rc ss      1.62 V -40 C  low         passives against transistors, slow
ff_hot_low_vdd ff      1.62 V 85 C   low         fast and hot at low supply
ff_hot_high_rc ff      1.98 V 85 C   high        passives against transistors, fast
sf_cold        sf      1.62 V -40 C  high        skewed process, fast nmos, cold
fs_hot_low_vdd fs      1.62 V 85 C   high        skewed process, slow nmos, hot
============== ======= ====== ====== =========== ====================================

The run was made by `make crossings` on the tree of commit 3d40c59 (the ladder's gate taps, the
boost amplifier with wide fold cascodes, the reset synchroniser, the routed logic netlist in the
benches and the servo pair with an 8 um channel), on 8 cores beside a run of .ci/run. The table
replaces that of bdd9850, which predated every change named above.

Results
-------

The worst value over the ten mismatch samples is given for linearity, and the worst over the
three temperatures (-40, 25 and 85 C) for the supply sweep. The loop bench runs on nominal devices.

In the kit's corner files sf is fast nmos with slow pmos and fs the reverse: an operating point of
one nfet_01v8 and one pfet_01v8 (L = 1 um, W = 2 um, 0.9 V, 85 C), a scratch deck run directly
with ngspice on the kit's sky130.lib.spice, gives 24.0, 28.3 and 20.1 uA of
nmos current at tt, sf and fs. The table of bdd9850 had named sf_cold slow nmos.

=========================== ============== ============== ============== ============== ============== ===========
Figure                      ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc sf_cold        fs_hot_low_vdd Limit
=========================== ============== ============== ============== ============== ============== ===========
phase_margin_deg            64.2           60.0           71.2           77.6           70.7           at least 45
loop_gain_db                77.6           74.8           76.0           57.6           64.2
dnl_lsb, 10 samples         0.354          0.299          0.286          0.355          0.258          0.5
inl_lsb, 10 samples         0.388          0.317          0.322          0.354          0.313          1.0
carry_offset_mv, worst      0.0020         0.0397         0.0290         0.0139         0.0960
fs_shift_lsb, worst         0.063          0.105          0.109          0.100          0.072          0.5
ratio_drift_pct             0.045          0.226          0.211          0.310          0.033          1.0
settle_up_ns                3.19           4.57           2.95           2.53           3.43           10
settle_down_ns              2.69           2.93           3.32           2.96           3.72           10
error_5ns_lsb               0.069          0.251          0.174          0.158          0.175
glitch_pvs                  7.88           11.36          11.42          7.39           11.91          15
skew_up_ps, skew_down_ps    +3, -1         -17, -17       -31, -18       +36, +70       -26, -45
=========================== ============== ============== ============== ============== ============== ===========
{'error_lsb': 0.0831675, 'full_scale_ma': 1.99903, 'zero_scale_ma': 0.752137, 'powerup_ns': 596.564, 'samples': 24.0}

The function bench, the whole converter from power-up through the clocked code sequence, was run
at ss_cold_low_rc alone. Its settled error from the endpoint line is 0.083 LSB, full scale is
1.999 mA, the zero-scale current 0.752 mA and power-up 597 ns. The whole run took 96 minutes of
wall time and 367 CPU-minutes on 8 cores (`make crossings`, beside .ci/run for most of it, the
linearity samples being most of the work).

Every binding row holds at every crossing, so no crossing is kept as a corner of CI. The stretch
INL row (0.5 LSB) is met at every crossing. Two figures that no row limits are left open in
signoff/pending. At sf_cold the boost loop's low-frequency gain is 57.6 dB (58.9 dB at bdd9850),
the lowest of any corner or crossing, with a carry offset of 0.014 mV. At fs_hot_low_vdd the gain
on nominal devices is back to 64.2 dB from 42.7 dB (Design notes, Boost amplifier headroom at fs,
1.62 V, 85 C), but with mismatch the carry offset still reaches 0.096 mV in sample 6; at the
ladder's sensitivity of about 0.11 LSB per mV that is about 0.01 LSB of DNL. The settling error
5 ns after the step is largest at ff_hot_low_vdd (0.25 LSB), where settle_up is 4.57 ns.
