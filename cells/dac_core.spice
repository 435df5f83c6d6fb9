.include unit_cell.spice
.include thermo_switch.spice
.include ladder_switch.spice
.include r2r_ladder.spice

.subckt dac_core gp6 gp5 gp4 gp3 gp2 gp1 gp0 gn6 gn5 gn4 gn3 gn2 gn1 gn0 lp4 lp3 lp2 lp1 lp0 ln4 ln3 ln2 ln1 ln0
+ vbn vbc iout dump obus dbus vdda vssa
* thermometer units and their pairs
xunit0 src0 vbn vbc vssa unit_cell
xunit1 src1 vbn vbc vssa unit_cell
xunit2 src2 vbn vbc vssa unit_cell
xunit3 src3 vbn vbc vssa unit_cell
xunit4 src4 vbn vbc vssa unit_cell
xunit5 src5 vbn vbc vssa unit_cell
xunit6 src6 vbn vbc vssa unit_cell
xpair0 gp0 gn0 src0 iout dump vssa thermo_switch
xpair1 gp1 gn1 src1 iout dump vssa thermo_switch
xpair2 gp2 gn2 src2 iout dump vssa thermo_switch
xpair3 gp3 gn3 src3 iout dump vssa thermo_switch
xpair4 gp4 gn4 src4 iout dump vssa thermo_switch
xpair5 gp5 gn5 src5 iout dump vssa thermo_switch
xpair6 gp6 gn6 src6 iout dump vssa thermo_switch

* ladder unit, ladder and its switch pairs
xunit7 ladder_in vbn vbc vssa unit_cell
xladder ladder_in arm4 arm3 arm2 arm1 arm0 dbus vbn vdda vssa r2r_ladder
xarm4 lp4 ln4 arm4 obus dbus vssa ladder_switch
xarm3 lp3 ln3 arm3 obus dbus vssa ladder_switch
xarm2 lp2 ln2 arm2 obus dbus vssa ladder_switch
xarm1 lp1 ln1 arm1 obus dbus vssa ladder_switch
xarm0 lp0 ln0 arm0 obus dbus vssa ladder_switch

.ends dac_core
