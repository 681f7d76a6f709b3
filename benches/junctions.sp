junctions  Well junction cards of the buffer at a steady reverse bias

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Junctions at a steady bias
*------------------------------------------------------------------------------
* Areas and perimeters of the buffer's wells, one 14 um by 16 um p-well and
* the 30 um by 30 um deep n-well. Each anode is held through 1 kOhm, the
* p-wells at 0.5 V as at the buffer output, and each cathode by a supply.
* A card with its anode on ground carries no spurious current, so that case
* would hide the fault.
vpw2nd      pw2nd_high 0 1.8
vpw2nd_low  pw2nd_source 0 0.5
rpw2nd      pw2nd_source pw2nd_low 1k
xpw2nd      pw2nd_low pw2nd_high sky130_fd_pr__diode_pw2nd_05v5 area=224 perim=60

vpw2dn      pw2dn_high 0 1.8
vpw2dn_low  pw2dn_source 0 0.5
rpw2dn      pw2dn_source pw2dn_low 1k
xpw2dn      pw2dn_low pw2dn_high sky130_fd_pr__model__parasitic__diode_pw2dn area=224 perim=60

vps2dn      ps2dn_high 0 1.8
vps2dn_low  ps2dn_source 0 0
rps2dn      ps2dn_source ps2dn_low 1k
xps2dn      ps2dn_low ps2dn_high sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120

*------------------------------------------------------------------------------
* P-well junctions on a follower output
*------------------------------------------------------------------------------
* The buffer's follower on an ideal 125 uA sink and 2 pF, with the junction
* card or, for reference, the capacitance that the buffer cell uses. Any
* drain current beyond the sink flows in the junction.
vgate gate 0 1.05

vfollow_pw2nd  follow_pw2nd 0 1.8
xfollow_pw2nd  follow_pw2nd gate out_pw2nd out_pw2nd sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
isink_pw2nd    out_pw2nd 0 125u
cload_pw2nd    out_pw2nd 0 2p
xwell_pw2nd    out_pw2nd follow_pw2nd sky130_fd_pr__diode_pw2nd_05v5 area=224 perim=60

vfollow_pw2dn  follow_pw2dn 0 1.8
xfollow_pw2dn  follow_pw2dn gate out_pw2dn out_pw2dn sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
isink_pw2dn    out_pw2dn 0 125u
cload_pw2dn    out_pw2dn 0 2p
xwell_pw2dn    out_pw2dn follow_pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn area=224 perim=60

vfollow_cap    follow_cap 0 1.8
xfollow_cap    follow_cap gate out_cap out_cap sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
isink_cap      out_cap 0 125u
cload_cap      out_cap 0 2p
cwell_cap      out_cap follow_cap 90f

*------------------------------------------------------------------------------
* Junctions on a slow ramp
*------------------------------------------------------------------------------
* 0.2 V in 200 ns across the bias point, so each card carries its
* capacitance times 1 V/us
vpw2dn_ramp  pw2dn_ramp 0 pwl(0 1.2 100n 1.2 300n 1.4)
xpw2dn_ramp  0 pw2dn_ramp sky130_fd_pr__model__parasitic__diode_pw2dn area=224 perim=60

vps2dn_ramp  ps2dn_ramp 0 pwl(0 1.7 100n 1.7 300n 1.9)
xps2dn_ramp  0 ps2dn_ramp sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120

.option klu method=gear reltol=1e-4
.tran 1n 300n

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* Reverse currents at the operating point and averaged in the transient.
* Currents are read straight from the sources, since a behavioural source
* on a jumping current stops the run.
.meas tran pw2nd_op    find i(vpw2nd) at=0
.meas tran pw2nd_tran  avg  i(vpw2nd) from=100n to=300n
.meas tran pw2dn_op    find i(vpw2dn) at=0
.meas tran pw2dn_tran  avg  i(vpw2dn) from=100n to=300n
.meas tran ps2dn_op    find i(vps2dn) at=0
.meas tran ps2dn_tran  avg  i(vps2dn) from=100n to=300n
.meas tran pw2nd_op_ua   param='-1e6*pw2nd_op'
.meas tran pw2nd_tran_ua param='-1e6*pw2nd_tran'
.meas tran pw2dn_op_ua   param='-1e6*pw2dn_op'
.meas tran pw2dn_tran_ua param='-1e6*pw2dn_tran'
.meas tran ps2dn_op_ua   param='-1e6*ps2dn_op'
.meas tran ps2dn_tran_ua param='-1e6*ps2dn_tran'

* Follower current beyond its sink
.meas tran follow_pw2nd_op    find i(vfollow_pw2nd) at=0
.meas tran follow_pw2nd_tran  avg  i(vfollow_pw2nd) from=100n to=300n
.meas tran follow_pw2dn_op    find i(vfollow_pw2dn) at=0
.meas tran follow_pw2dn_tran  avg  i(vfollow_pw2dn) from=100n to=300n
.meas tran follow_cap_op      find i(vfollow_cap) at=0
.meas tran follow_cap_tran    avg  i(vfollow_cap) from=100n to=300n
.meas tran follower_pw2nd_op_ua   param='-1e6*follow_pw2nd_op-125'
.meas tran follower_pw2nd_tran_ua param='-1e6*follow_pw2nd_tran-125'
.meas tran follower_pw2dn_op_ua   param='-1e6*follow_pw2dn_op-125'
.meas tran follower_pw2dn_tran_ua param='-1e6*follow_pw2dn_tran-125'
.meas tran follower_cap_op_ua     param='-1e6*follow_cap_op-125'
.meas tran follower_cap_tran_ua   param='-1e6*follow_cap_tran-125'

* Capacitance at 1.3 V and 1.8 V
.meas tran pw2dn_ramp_current avg i(vpw2dn_ramp) from=110n to=290n
.meas tran ps2dn_ramp_current avg i(vps2dn_ramp) from=110n to=290n
.meas tran pw2dn_cap_ff param='-1e9*pw2dn_ramp_current'
.meas tran ps2dn_cap_ff param='-1e9*ps2dn_ramp_current'
.end
