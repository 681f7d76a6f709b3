loop  OTA loop gains in the flip, sample and common-mode loops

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

* Clock held high (flip phase, CLKd2 closed) or low (sample phase)
vclk clk_source 0 {vdd}
rclk clk_source clk 50
vlow low 0 0
vhigh high 0 {vdd}

*------------------------------------------------------------------------------
* Core, assembled block by block so that each loop can be broken
*------------------------------------------------------------------------------
* The OTA file is read for its ota_core and cmfb parts.
.include ../circuit/ota.spice

xbias   vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias
xclock  vdd 0 clk ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b clkd2 clkd2b strobe strobeb clockgen
xota    vdd 0 ota_inp ota_inm otap otam vbn vbp vcasn vcasp cmfb_in ota_core
xcmfb   vdd 0 otap otam vcm vbn vcasp cmfb_out cmfb
xbuffer vdd 0 otap otam outp outn vcm vbn clkd2 clkd2b buffer
xcomp   vdd 0 otap otam vcm vbn ph1 ph1b ph2 ph2b strobe strobeb high cmp comparator

* Code 512, trims at mid-code
xswitch vdd 0 refp refn topp topn otap otam ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b
+ low low low low low low low low low low low high high
+ low high high high high high high high high high high low low
+ low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ bp_t bp_0 bp_1 bp_2 bp_3 bp_4 bp_5 bp_6 bp_7 bp_8a bp_8b bp_9a bp_9b
+ bp_r7_0 bp_r7_1 bp_r7_2 bp_r7_3 bp_r8_0 bp_r8_1 bp_r8_2 bp_r8_3 bp_r9_0 bp_r9_1 bp_r9_2 bp_r9_3
+ bn_t bn_0 bn_1 bn_2 bn_3 bn_4 bn_5 bn_6 bn_7 bn_8a bn_8b bn_9a bn_9b
+ bn_r7_0 bn_r7_1 bn_r7_2 bn_r7_3 bn_r8_0 bn_r8_1 bn_r8_2 bn_r8_3 bn_r9_0 bn_r9_1 bn_r9_2 bn_r9_3
+ switches
xarray topp topn
+ bp_t bp_0 bp_1 bp_2 bp_3 bp_4 bp_5 bp_6 bp_7 bp_8a bp_8b bp_9a bp_9b
+ bp_r7_0 bp_r7_1 bp_r7_2 bp_r7_3 bp_r8_0 bp_r8_1 bp_r8_2 bp_r8_3 bp_r9_0 bp_r9_1 bp_r9_2 bp_r9_3
+ bn_t bn_0 bn_1 bn_2 bn_3 bn_4 bn_5 bn_6 bn_7 bn_8a bn_8b bn_9a bn_9b
+ bn_r7_0 bn_r7_1 bn_r7_2 bn_r7_3 bn_r8_0 bn_r8_1 bn_r8_2 bn_r8_3 bn_r9_0 bn_r9_1 bn_r9_2 bn_r9_3
+ 0 capdac
cloadp outp 0 2p
cloadn outn 0 2p

* The top plates float in the flip phase; 1 GH gives them a DC level and is
* open above a few hertz.
ldc_p otap ota_inm 1G
ldc_n otam ota_inp 1G

* DC cannot hold the bootstrap charge, so the flip gate lines are pulled
* to their PH2 level, 0.9 VDD above each OTA output as the transient shows.
* 100 MOhm leaves the reset free to hold them at ground in the sample phase.
vboot_p boot_p otap dc '0.9*vdd'
vboot_n boot_n otam dc '0.9*vdd'
rboot_p boot_p xswitch.xhp.flip_gate 100Meg
rboot_n boot_n xswitch.xhn.flip_gate 100Meg

*------------------------------------------------------------------------------
* Loop breaks (Tian probes)
*------------------------------------------------------------------------------
* Differential: between each top plate and its OTA input
vdiff_p topp jp dc 0 ac 0
vsense_p jp ota_inm dc 0
idiff_p 0 jp dc 0 ac 0
vdiff_n topn jn dc 0 ac 0 180
vsense_n jn ota_inp dc 0
idiff_n 0 jn dc 0 ac 0 180

* Common mode: between the CMFB amplifier and the folding sources
vcm_break cmfb_out jc dc 0 ac 0
vsense_c jc cmfb_in dc 0
icm_break 0 jc dc 0 ac 0

.control
set noaskquit

* Supply current at the operating point, about 1 mA on the true one. ngspice's
* true gmin stepping can return a point that is no solution, with cell
* outputs near mid-supply and up to 1 A from VDD.
op
let idd_op_ma = -i(vdd)*1000
print idd_op_ma

* Flip phase, differential
alter vdiff_p acmag=1
alter vdiff_n acmag=1
ac dec 20 1k 10G
alter vdiff_p acmag=0
alter vdiff_n acmag=0
alter idiff_p acmag=1
alter idiff_n acmag=1
ac dec 20 1k 10G
let tv = -ac1.v(topp)/ac1.v(ota_inm)
let ti = -ac2.i(vdiff_p)/ac2.i(vsense_p)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac flip_gain_db find tdb at=1k
meas ac flip_fc when tdb=0
meas ac flip_phase find tph at=flip_fc
let pm_deg = 180 + flip_phase
let fc_mhz = flip_fc/1e6
print pm_deg fc_mhz
alter idiff_p acmag=0
alter idiff_n acmag=0

* Flip phase, common mode
alter vcm_break acmag=1
ac dec 20 1k 10G
alter vcm_break acmag=0
alter icm_break acmag=1
ac dec 20 1k 10G
let tv = -ac3.v(cmfb_out)/ac3.v(cmfb_in)
let ti = -ac4.i(vcm_break)/ac4.i(vsense_c)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_gain_db find tdb at=1k
meas ac cm_fc when tdb=0
meas ac cm_phase find tph at=cm_fc
let cm_pm_deg = 180 + cm_phase
let cm_fc_mhz = cm_fc/1e6
print cm_pm_deg cm_fc_mhz
alter icm_break acmag=0

* Sample phase, differential
alter vclk dc=0
op
let idd_sample_op_ma = -i(vdd)*1000
print idd_sample_op_ma
alter vdiff_p acmag=1
alter vdiff_n acmag=1
ac dec 20 1k 10G
alter vdiff_p acmag=0
alter vdiff_n acmag=0
alter idiff_p acmag=1
alter idiff_n acmag=1
ac dec 20 1k 10G
let tv = -ac5.v(topp)/ac5.v(ota_inm)
let ti = -ac6.i(vdiff_p)/ac6.i(vsense_p)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac sample_gain_db find tdb at=1k
meas ac sample_fc when tdb=0
meas ac sample_phase find tph at=sample_fc
let pm_sample_deg = 180 + sample_phase
let sample_fc_mhz = sample_fc/1e6
print pm_sample_deg sample_fc_mhz
.endc
.end
