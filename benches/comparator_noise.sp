comparator_noise  Decision noise of the lone comparator, estimated from .noise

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
xbias vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias
vhigh high 0 {vdd}

*------------------------------------------------------------------------------
* Phases
*------------------------------------------------------------------------------
* Clock held high for the flip phase with CLKd2 closed, held low for PH1
vclk_flip flip_clk_source 0 {vdd}
rclk_flip flip_clk_source flip_clk 50
xclock_flip vdd 0 flip_clk ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b clkd2 clkd2b
+ strobe strobeb clockgen

vclk_store store_clk_source 0 0
rclk_store store_clk_source store_clk 50
xclock_store vdd 0 store_clk sph1 sph1b sph1e sph1eb sph1s sph1sb sph2 sph2b sclkd2 sclkd2b
+ sstrobe sstrobeb clockgen

*------------------------------------------------------------------------------
* Comparators, inputs at the OTA output level
*------------------------------------------------------------------------------
* The CMFB holds the OTA outputs at VCM, so both inputs are set to the bias
* block's VCM after the operating point. The sources are grounded to keep the
* bias block's own noise out of the inputs.
vown_p own_inp 0 dc 1.05 ac 0
vown_m own_inm 0 dc 1.05 ac 0 180

* xflip in the flip phase
xflip vdd 0 own_inp own_inm vcm vbn ph1 ph1b ph2 ph2b strobe strobeb high flip_out comparator

* The storage nodes float in PH2. Their DC paths are noiseless, because the
* circuit has no resistor there.
rstore_flip_2p xflip.g2p vcm 1G noisy=0
rstore_flip_2m xflip.g2m vcm 1G noisy=0
rstore_flip_3p xflip.g3p vcm 1G noisy=0
rstore_flip_3m xflip.g3m vcm 1G noisy=0

* xstore in PH1, for the noise that the PH1 fall freezes
xstore vdd 0 own_inp own_inm vcm vbn sph1 sph1b sph2 sph2b sstrobe sstrobeb high store_out comparator

* The charge left on a storage node at the PH1 fall moves that node in PH2
* by divider times the stage output minus the node's own value at that
* instant. The dividers are set from the flip-phase AC run. These probes
* load nothing and make no noise.
vdivider_1 divider_1 0 dc 0.84
vdivider_2 divider_2 0 dc 0.85
bfrozen_1 frozen_1 0 v=v(divider_1)*v(xstore.o1p,xstore.o1m)-v(xstore.g2p,xstore.g2m)
bfrozen_2 frozen_2 0 v=v(divider_2)*v(xstore.o2p,xstore.o2m)-v(xstore.g3p,xstore.g3m)

.control
set noaskquit

* Input level
op
let vcm_v = v(vcm)
print vcm_v
alter vown_p dc = $&vcm_v
alter vown_m dc = $&vcm_v

* Gains in band, to each stage output and storage node of xflip
alter vown_p acmag=0.5
alter vown_m acmag=0.5
ac lin 1 100k 100k
let own_gain_o1 = abs(v(xflip.o1p)-v(xflip.o1m))
let own_gain_g2 = abs(v(xflip.g2p)-v(xflip.g2m))
let own_gain_o2 = abs(v(xflip.o2p)-v(xflip.o2m))
let own_gain_g3 = abs(v(xflip.g3p)-v(xflip.g3m))
let divider_1 = own_gain_g2/own_gain_o1
let divider_2 = own_gain_g3/own_gain_o2
print own_gain_o1 own_gain_g2 own_gain_o2 own_gain_g3 divider_1 divider_2
alter vown_p acmag=0
alter vown_m acmag=0
alter vdivider_1 dc = $&divider_1
alter vdivider_2 dc = $&divider_2

* Spectra on the grid of the noise bench's latch spectrum. The noise runs
* use the default sparse solver, because KLU breaks .noise.
noise v(xflip.g3p,xflip.g3m) vrefp dec 40 1k 10G
setplot noise1
wrdata latch_own.txt onoise_spectrum
noise v(frozen_1) vrefp dec 40 1k 10G
setplot noise3
wrdata frozen_1.txt onoise_spectrum
noise v(frozen_2) vrefp dec 40 1k 10G
setplot noise5
wrdata frozen_2.txt onoise_spectrum

* Generators of xflip's noise, for the checks that the storage resistors are
* silent and the poly loads are not
noise v(xflip.g3p,xflip.g3m) vrefp dec 2 1k 10G 1
setplot noise8
display > noise_sources.txt
let poly_resistor_uv = onoise_total_r.xflip.xr1p.rbody*1e6
print poly_resistor_uv
.endc
.end
