.include bias_gen.spice
.include thermo_driver.spice
.include ladder_driver.spice
.include dac_core.spice
.include out_stage.spice
.include boost_amp.spice

.subckt dac_analog t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 iref iout ampout cgate vdda vssa
xbias iref vbc vgd vsw ibamp vdda vssa bias_gen

* switch drivers
xtdrv6 t6 gp6 gn6 vsw vdda vssa thermo_driver
xtdrv5 t5 gp5 gn5 vsw vdda vssa thermo_driver
xtdrv4 t4 gp4 gn4 vsw vdda vssa thermo_driver
xtdrv3 t3 gp3 gn3 vsw vdda vssa thermo_driver
xtdrv2 t2 gp2 gn2 vsw vdda vssa thermo_driver
xtdrv1 t1 gp1 gn1 vsw vdda vssa thermo_driver
xtdrv0 t0 gp0 gn0 vsw vdda vssa thermo_driver
xldrv4 b4 lp4 ln4 vdda vssa ladder_driver
xldrv3 b3 lp3 ln3 vdda vssa ladder_driver
xldrv2 b2 lp2 ln2 vdda vssa ladder_driver
xldrv1 b1 lp1 ln1 vdda vssa ladder_driver
xldrv0 b0 lp0 ln0 vdda vssa ladder_driver

xcore gp6 gp5 gp4 gp3 gp2 gp1 gp0 gn6 gn5 gn4 gn3 gn2 gn1 gn0 lp4 lp3 lp2 lp1 lp0 ln4 ln3 ln2 ln1 ln0
+ iref vbc iout dump obus dbus vdda vssa dac_core

* output stage; the top level joins ampout to cgate, the loop bench breaks it there. The benches
* read the out cascode's current at vocas, since a drawn block's devices lose their names
vocas iout ocas 0
xout ocas dump obus dbus cgate vgd iref vbc vdda vssa out_stage
xamp dbus obus ampout ibamp vdda vssa boost_amp

* estimated wire loads of the routes between blocks, kept until the top level is drawn
cwire_iref iref vssa 50f
cwire_vbc vbc vssa 50f
cwire_vgd vgd vssa 30f
cwire_vsw vsw vssa 50f
cwire_ibamp ibamp vssa 20f
cwire_gp6 gp6 vssa 10f
cwire_gp5 gp5 vssa 10f
cwire_gp4 gp4 vssa 10f
cwire_gp3 gp3 vssa 10f
cwire_gp2 gp2 vssa 10f
cwire_gp1 gp1 vssa 10f
cwire_gp0 gp0 vssa 10f
cwire_gn6 gn6 vssa 10f
cwire_gn5 gn5 vssa 10f
cwire_gn4 gn4 vssa 10f
cwire_gn3 gn3 vssa 10f
cwire_gn2 gn2 vssa 10f
cwire_gn1 gn1 vssa 10f
cwire_gn0 gn0 vssa 10f
cwire_lp4 lp4 vssa 10f
cwire_lp3 lp3 vssa 10f
cwire_lp2 lp2 vssa 10f
cwire_lp1 lp1 vssa 10f
cwire_lp0 lp0 vssa 10f
cwire_ln4 ln4 vssa 10f
cwire_ln3 ln3 vssa 10f
cwire_ln2 ln2 vssa 10f
cwire_ln1 ln1 vssa 10f
cwire_ln0 ln0 vssa 10f
cwire_iout iout vssa 100f
cwire_dump dump vssa 100f
cwire_obus obus vssa 100f
cwire_dbus dbus vssa 100f
cwire_cgate cgate vssa 20f
.ends dac_analog
