buffer  Follower transfer curve, sink headroom and settling

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)
xbias vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias

*------------------------------------------------------------------------------
* Transfer curve
*------------------------------------------------------------------------------
* CLKd2 held closed. The differential input climbs from -0.5 to +0.5 V in
* 25 mV steps held 40 ns each, around the OTA common mode of 1.05 V, behind
* 1 kOhm and 1 pF for the OTA output. A ngspice batch run drops the measures
* of all but its last analysis, so the curve is a staircase, not a .dc.
vdd_curve   vdd_curve 0 {vdd}
vclk_curve  clkd2_curve 0 {vdd}
vclkb_curve clkd2b_curve 0 0
.include buffer_curve.spi
binp_curve  inp_curve_source 0 v=1.05+v(diff)/2
binm_curve  inm_curve_source 0 v=1.05-v(diff)/2
rinp_curve  inp_curve_source inp_curve 1k
rinm_curve  inm_curve_source inm_curve 1k
cinp_curve  inp_curve 0 1p
cinm_curve  inm_curve 0 1p
xcurve vdd_curve 0 inp_curve inm_curve outp_curve outm_curve vcm vbn clkd2_curve clkd2b_curve buffer
cloadp_curve outp_curve 0 2p
cloadm_curve outm_curve 0 2p

* Sink replica for the saturation voltage. It copies the sink of the buffer
* cell, on the same gate, with its drain following the low output.
ereplica replica 0 outm_curve 0 1
xreplica replica xcurve.biasn 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54

*------------------------------------------------------------------------------
* Settling
*------------------------------------------------------------------------------
* CLKd2 closes for 31 ns after each return to common mode, with full-scale
* inputs of either sign, then for 150 ns with the same inputs for the final
* values. The inputs sit at their levels before CLKd2 closes, as the settled
* OTA outputs do. Kit inverters give the clocks real edges.
vclk_step clk_step_source 0 pwl(0 0
+ 50n 0 50.2n {vdd} 81n {vdd} 81.2n 0
+ 150n 0 150.2n {vdd} 181n {vdd} 181.2n 0
+ 250n 0 250.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd} 600n {vdd} 600.2n 0)
rclk_step clk_step_source clk_step 50
xinvert_a clk_step 0 0 vdd vdd clkd2b_step sky130_fd_sc_hd__inv_4
xinvert_b clkd2b_step 0 0 vdd vdd clkd2_step sky130_fd_sc_hd__inv_4
vsign sign 0 pwl(0 0.5 100n 0.5 101n -0.5 200n -0.5 201n 0.5 420n 0.5 421n -0.5)
binp_step inp_step_source 0 v=1.05+v(sign)/2
binm_step inm_step_source 0 v=1.05-v(sign)/2
rinp_step inp_step_source inp_step 1k
rinm_step inm_step_source inm_step 1k
cinp_step inp_step 0 1p
cinm_step inm_step 0 1p
xstep vdd 0 inp_step inm_step outp_step outm_step vcm vbn clkd2_step clkd2b_step buffer
cloadp_step outp_step 0 2p
cloadm_step outm_step 0 2p

.save all @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
.option klu method=gear reltol=1e-4
.tran 0.1n 1640n


.meas tran full_scale_v param='out40-out00'
.meas tran gain param='full_scale_v/1.0'
.meas tran lsb_v param='full_scale_v/1023'
.meas tran inl_lsb param='worst/lsb_v'

* Sink at the lowest output
.meas tran low_out_v find v(outm_curve) at=1639.5n
.meas tran low_vdsat_v find @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat] at=1639.5n
.meas tran sink_headroom_mv param='1e3*(low_out_v-low_vdsat_v)'

* Supply current of the buffer at mid-scale
.meas tran buffer_current find i(vdd_curve) at=839.5n
.meas tran buffer_power_mw param='-1e3*buffer_current*vdd'

*------------------------------------------------------------------------------
* Settling measures
*------------------------------------------------------------------------------
* Levels read 15 ns after CLKd2 closes and 0.5 ns before it starts to fall
.meas tran early_up     find par('v(outp_step)-v(outm_step)') at=65.5n
.meas tran early_down   find par('v(outp_step)-v(outm_step)') at=165.5n
.meas tran settle_up    find par('v(outp_step)-v(outm_step)') at=80.5n
.meas tran settle_down  find par('v(outp_step)-v(outm_step)') at=180.5n
.meas tran final_up     find par('v(outp_step)-v(outm_step)') at=399.5n
.meas tran final_down   find par('v(outp_step)-v(outm_step)') at=599.5n
.meas tran settle_lsb param='max(abs(settle_up-final_up),abs(settle_down-final_down))/lsb_v'
.meas tran settle_15ns_lsb param='max(abs(early_up-final_up),abs(early_down-final_down))/lsb_v'
.end
