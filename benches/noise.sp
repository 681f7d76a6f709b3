noise  Output noise and latch-input noise of the core, estimated from .noise plus kT/C

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrefp refp_source 0 dc {vrefp} ac 0
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

* Clock held high: flip phase with CLKd2 closed
vclk clk_source 0 {vdd}
rclk clk_source clk 50
vlow low 0 0
vhigh high 0 {vdd}

*------------------------------------------------------------------------------
* Core at code 512, trims at mid-code, comparator enabled
*------------------------------------------------------------------------------
xbias   vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias
xclock  vdd 0 clk ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b clkd2 clkd2b strobe strobeb clockgen
xota    vdd 0 topn topp otap otam vcm vbn vbp vcasn vcasp ota
xbuffer vdd 0 otap otam outp outn vcm vbn clkd2 clkd2b buffer
xcomp   vdd 0 cmp_inp cmp_inm vcm vbn ph1 ph1b ph2 ph2b strobe strobeb high cmp comparator

* Test sources at the comparator inputs give the gain to the latch
vtest_p cmp_inp otap dc 0 ac 0
vtest_m cmp_inm otam dc 0 ac 0 180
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
* open above a few hertz, where the noise is integrated.
ldc_p otap topp 1G
ldc_n otam topn 1G

* DC cannot hold the bootstrap charge, so the flip gate lines sit at their
* PH2 level, 0.9 VDD above each OTA output, as the transient shows.
vboot_p xswitch.xhp.flip_gate otap dc '0.9*vdd'
vboot_n xswitch.xhn.flip_gate otam dc '0.9*vdd'

* The offset-storage nodes float in PH2. Their DC paths are noiseless,
* because the circuit has no resistor there.
rstore_2p xcomp.g2p vcm 1G noisy=0
rstore_2m xcomp.g2m vcm 1G noisy=0
rstore_3p xcomp.g3p vcm 1G noisy=0
rstore_3m xcomp.g3m vcm 1G noisy=0

*------------------------------------------------------------------------------
* Capacitance of one half, from a second array with grounded bottom plates
*------------------------------------------------------------------------------
vprobe probe_top 0 dc 0 ac 1
xprobe probe_top probe_other
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 capdac
rprobe probe_other 0 1

.control
set noaskquit

* Supply current at the operating point
op
let idd_op_ma = -i(vdd)*1000
print idd_op_ma
let ota_p_v = v(otap)
let ota_m_v = v(otam)
print ota_p_v ota_m_v

* Array capacitance at 1 MHz, every unit and trim of one half included, and
* the gain in band (100 kHz) from the OTA outputs to the latch inputs. The
* probe array is not connected to the core, so one run gives both.
alter vtest_p acmag=0.5
alter vtest_m acmag=0.5
ac dec 1 100k 1meg
let comparator_gain = abs(v(xcomp.g3p)[0]-v(xcomp.g3m)[0])
let c_half_pf = abs(i(vprobe)[1])/(2*pi*1e6)*1e12
print comparator_gain c_half_pf
alter vtest_p acmag=0
alter vtest_m acmag=0
alter vprobe acmag=0

* Flip-phase noise at the buffer outputs and at the OTA outputs. The noise
* runs use the default sparse solver, because KLU breaks .noise.
noise v(outp,outn) vrefp dec 20 1k 10G
setplot noise2
let out_flip_uv = onoise_total*1e6
print out_flip_uv
noise v(otap,otam) vrefp dec 20 1k 10G
setplot noise4
let ota_flip_uv = onoise_total*1e6
print ota_flip_uv

* Flip-phase spectrum at the latch inputs, on the grid of the comparator
* noise bench
noise v(xcomp.g3p,xcomp.g3m) vrefp dec 40 1k 10G
setplot noise5
wrdata latch_core.txt onoise_spectrum
.endc
.end
