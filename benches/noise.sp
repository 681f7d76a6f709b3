noise  Output noise and comparator decision noise, estimated from .noise plus kT/C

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

*------------------------------------------------------------------------------
* Comparator alone, fed from noiseless sources at the OTA output levels
*------------------------------------------------------------------------------
* xflip sits in the flip phase on the core's clock lines. xstore sits in the
* sample phase on a second clock generator held low, and shows the noise
* that the offset storage freezes when PH1 falls. Both inputs are set to the
* OTA's operating point before the noise runs.
vown_p own_inp 0 dc 1.05 ac 0
vown_m own_inm 0 dc 1.05 ac 0 180
xflip   vdd 0 own_inp own_inm vcm vbn ph1 ph1b ph2 ph2b strobe strobeb high flip_out comparator
rstore_flip_2p xflip.g2p vcm 1G noisy=0
rstore_flip_2m xflip.g2m vcm 1G noisy=0
rstore_flip_3p xflip.g3p vcm 1G noisy=0
rstore_flip_3m xflip.g3m vcm 1G noisy=0

vclk_store store_clk_source 0 0
rclk_store store_clk_source store_clk 50
xclock_store vdd 0 store_clk sph1 sph1b sph1e sph1eb sph1s sph1sb sph2 sph2b sclkd2 sclkd2b
+ sstrobe sstrobeb clockgen
xstore  vdd 0 own_inp own_inm vcm vbn sph1 sph1b sph2 sph2b sstrobe sstrobeb high store_out comparator

* Frozen at the PH1 fall. The charge left on a storage node moves that node
* in PH2 by divider times the stage output minus the node's own value at
* the sampling instant. The dividers are set from the flip-phase AC run.
* These probes load nothing and make no noise.
vdivider_1 divider_1 0 dc 0.84
vdivider_2 divider_2 0 dc 0.7
bfrozen_1 frozen_1 0 v=v(divider_1)*v(xstore.o1p,xstore.o1m)-v(xstore.g2p,xstore.g2m)
bfrozen_2 frozen_2 0 v=v(divider_2)*v(xstore.o2p,xstore.o2m)-v(xstore.g3p,xstore.g3m)

.control
set noaskquit

* Supply current at the operating point, about 1.45 mA on the true one with
* the two lone comparators
op
let idd_op_ma = -i(vdd)*1000
print idd_op_ma
let ota_p_v = v(otap)
let ota_m_v = v(otam)
print ota_p_v ota_m_v
alter vown_p dc = $&ota_p_v
alter vown_m dc = $&ota_m_v

* Array capacitance at 1 MHz, every unit and trim of one half included
ac lin 1 1meg 1meg
let c_half_pf = abs(i(vprobe))/(2*pi*1e6)*1e12
print c_half_pf
alter vprobe acmag=0

* Flip-phase noise at the buffer outputs and at the OTA outputs
noise v(outp,outn) vrefp dec 20 1k 10G
setplot noise2
let out_flip_uv = onoise_total*1e6
print out_flip_uv
noise v(otap,otam) vrefp dec 20 1k 10G
setplot noise4
let ota_flip_uv = onoise_total*1e6
print ota_flip_uv

* Gains in band, from the OTA outputs to the latch inputs and, on the lone
* comparator, to each stage output and storage node
alter vtest_p acmag=0.5
alter vtest_m acmag=0.5
alter vown_p acmag=0.5
alter vown_m acmag=0.5
ac lin 1 100k 100k
let comparator_gain = abs(v(xcomp.g3p)-v(xcomp.g3m))
let own_gain_o1 = abs(v(xflip.o1p)-v(xflip.o1m))
let own_gain_g2 = abs(v(xflip.g2p)-v(xflip.g2m))
let own_gain_o2 = abs(v(xflip.o2p)-v(xflip.o2m))
let own_gain_g3 = abs(v(xflip.g3p)-v(xflip.g3m))
let divider_1 = own_gain_g2/own_gain_o1
let divider_2 = own_gain_g3/own_gain_o2
print comparator_gain own_gain_o1 own_gain_g2 own_gain_o2 own_gain_g3 divider_1 divider_2
alter vtest_p acmag=0
alter vtest_m acmag=0
alter vown_p acmag=0
alter vown_m acmag=0
alter vdivider_1 dc = $&divider_1
alter vdivider_2 dc = $&divider_2

* Flip-phase noise spectra at the latch inputs, whole core and lone
* comparator. The noise runs use the default sparse solver, because KLU
* breaks .noise.
noise v(xcomp.g3p,xcomp.g3m) vrefp dec 40 1k 10G
setplot noise5
wrdata latch_core.txt onoise_spectrum
noise v(xflip.g3p,xflip.g3m) vrefp dec 40 1k 10G
setplot noise7
wrdata latch_own.txt onoise_spectrum

* Sample-phase noise frozen on each storage capacitor
noise v(frozen_1) vrefp dec 40 1k 10G
setplot noise9
wrdata frozen_1.txt onoise_spectrum
noise v(frozen_2) vrefp dec 40 1k 10G
setplot noise11
wrdata frozen_2.txt onoise_spectrum

* Generators of the lone comparator's noise, for the checks that the
* storage resistors are silent and the poly loads are not
noise v(xflip.g3p,xflip.g3m) vrefp dec 2 1k 10G 1
setplot noise14
display > noise_sources.txt
let poly_resistor_uv = onoise_total_r.xflip.xr1p.rbody*1e6
print poly_resistor_uv
.endc
.end
