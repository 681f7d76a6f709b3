*------------------------------------------------------------------------------
* switches.spice  Bottom-plate, flip and top-plate switches with drivers
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Gate-line bootstrap
*------------------------------------------------------------------------------
* GATE is lifted to OUT plus about 0.9 VDD during PH2. With the supply at
* 1.9 V, no device here then sees more than 1.93 V between two terminals at
* any corner of the stress bench, and no flip device more than 1.79 V. A
* flip device whose channel sat on a reference would see 2.0 to 2.2 V, so
* the trim's enable gate is placed on the plate side of its flip device.
.subckt switches_boost OUT GATE PH2 PH2B VDD VSS

* bootstrap capacitor
XCB   boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.17 pF, about 10x the gate line
CW_BB boost_bottom VSS 17f                                          $ wire load estimate, plate to substrate

* recharge while PH2 is low
* XM1 also carries most of the gate line's charge at the start of the lift,
* while the bottom plate floats between XM2 and XM9. At 4 um its drop let
* both plates fall by up to 0.46 V, and XM7, with its gate at VDD, saw up
* to 2.05 V to its channel at 1.9 V.
XM1 boost_top    GATE VDD boost_top sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ holds the top plate, dip about 0.2 V
XM2 boost_bottom PH2B VSS VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small, it briefly fights OUT at the end of PH2

* gate line reset
* The cascode keeps the lower device below VDD while GATE is boosted. A
* regular cascode left its source near 0.85 V at ss_cold, so its own drain
* to source reached 2.04 V.
XM3 GATE    VDD  cascode VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ lvt for a higher source, must overpower XM5 at reset
XM4 cascode PH2B VSS     VSS sky130_fd_pr__nfet_01v8     W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ same size as XM3

* lift in PH2
* The plate still dips about 0.2 V below ground at the start of the lift,
* until XM9 conducts, and pgate follows it. XM6 therefore returns pgate to
* boost_top, because from VDD it saw 2.1 to 2.3 V drain to source.
XM5 GATE         pgate boost_top    boost_top sky130_fd_pr__pfet_01v8     W=6    L=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ gate line up in about 0.2 ns
XM6 pgate        GATE  boost_top    boost_top sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42    $ weak so that XM7 wins at the start of PH2
XM7 pgate        PH2   boost_bottom VSS       sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ starts the lift
XM8 pgate        GATE  boost_bottom VSS       sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ keeps XM5 on above VDD - Vt
XM9 boost_bottom GATE  OUT          VSS       sky130_fd_pr__nfet_01v8_lvt W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ lifts the cap onto OUT

.ends switches_boost

*------------------------------------------------------------------------------
* Binary group switch
*------------------------------------------------------------------------------
* Junctions are drawn for a single finger, which overstates them for the
* large groups.
.subckt switches_group B S OUT GATE PH1 PH1B VREFP VREFN VDD VSS
+ wrefp=0.42 wrefn=0.42 wflip=0.42

* drivers
XDP PH1  S VSS VSS VDD VDD gate_p sky130_fd_sc_hd__nand2_1
XDN PH1B S VSS VSS VDD VDD gate_n sky130_fd_sc_hd__nor2_1

* switches
XMP B gate_p VREFP VDD sky130_fd_pr__pfet_01v8     W={wrefp} L=0.15 nf=1 ad={0.29*wrefp} as={0.29*wrefp} pd={2*(wrefp+0.29)} ps={2*(wrefp+0.29)}
XMN B gate_n VREFN VSS sky130_fd_pr__nfet_01v8_lvt W={wrefn} L=0.15 nf=1 ad={0.29*wrefn} as={0.29*wrefn} pd={2*(wrefn+0.29)} ps={2*(wrefn+0.29)}
XMF B GATE   OUT   VSS sky130_fd_pr__nfet_01v8_lvt W={wflip} L=0.15 nf=1 ad={0.29*wflip} as={0.29*wflip} pd={2*(wflip+0.29)} ps={2*(wflip+0.29)}

.ends switches_group

*------------------------------------------------------------------------------
* Trim switch
*------------------------------------------------------------------------------
* A disabled trim stays on VREFN. The static transmission gate opens its
* flip path on the plate side, so the flip device still closes onto OUT in
* PH2 and never holds the boosted gate over a reference.
* The flip path is sized at ss_cold for time constants no longer than those
* of the first cut, whose enable gate sat at OUT: 63, 74, 103 and 101 ps for
* the quarter, half, unit and two-unit trims (81, 107, 168 and 132 ps
* before). The wider flip device adds about 6 um of gate to each gate line.
.subckt switches_trim B S EN OUT GATE PH1 PH1B VREFP VREFN VDD VSS
+ wflip=1 wtgp=3 wtgn=1.5

* enable latch
* The logic moves EN on falling CLK, about 2 ns before PH2 ends, as the
* comparator decides. The latch is transparent in PH1 only, so a new trim
* code reaches the flip path and the drivers with the sample phase, as the
* selects do through their PH1 gates. A stacked clocked keeper left its
* inner nodes floating, kicked 0.3 V beyond the rails, so the keeper is a
* plain long-channel inverter that the pass gate overrides.
XLN  EN     PH1      enable VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP  EN     PH1B     enable VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ holds enable at PH1 rise, when XDN's output kicked it 62 mV above VDD at 0.42 um
XKP  enable enable_b VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, weak against the pass gate
XKN  enable enable_b VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ at L=1 it held a 0 against the pass gate at ss_cold

* drivers
XDP PH1    S   enable VSS VSS VDD VDD gate_p sky130_fd_sc_hd__nand3_1
XDN PH1B   S   enable VSS VSS VDD VDD gate_n sky130_fd_sc_hd__o21ai_1
XDE enable VSS VSS VDD VDD enable_b          sky130_fd_sc_hd__inv_2   $ holds enable_b against the keeper's channel coupling, 1.98 V at ss_cold with inv_1

* switches
XMP  B    gate_p   VREFP VDD sky130_fd_pr__pfet_01v8     W=0.42    L=0.15 nf=1 ad=0.122         as=0.122         pd=1.42             ps=1.42
XMN  B    gate_n   VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42    L=0.15 nf=1 ad=0.122         as=0.122         pd=1.42             ps=1.42
XMEP B    enable_b flip  VDD sky130_fd_pr__pfet_01v8_lvt W={wtgp}  L=0.35 nf=1 ad={0.29*wtgp}  as={0.29*wtgp}  pd={2*(wtgp+0.29)}  ps={2*(wtgp+0.29)}    $ 3 um from 2, its junction now loads the plate
XMEN B    enable   flip  VSS sky130_fd_pr__nfet_01v8_lvt W={wtgn}  L=0.15 nf=1 ad={0.29*wtgn}  as={0.29*wtgn}  pd={2*(wtgn+0.29)}  ps={2*(wtgn+0.29)}    $ half of XMEP, as before
XMF  flip GATE     OUT   VSS sky130_fd_pr__nfet_01v8_lvt W={wflip} L=0.15 nf=1 ad={0.29*wflip} as={0.29*wflip} pd={2*(wflip+0.29)} ps={2*(wflip+0.29)}   $ 1 um from 0.42, its channel now sits at OUT with less overdrive

.ends switches_trim

*------------------------------------------------------------------------------
* One half
*------------------------------------------------------------------------------
.subckt switches_half VDD VSS VREFP VREFN TOP OUT PH1 PH1B PH1E PH1EB PH2 PH2B
+ S_T S_0 S_1 S_2 S_3 S_4 S_5 S_6 S_7 S_8A S_8B S_9A S_9B
+ R7_0 R7_1 R7_2 R7_3 R8_0 R8_1 R8_2 R8_3 R9_0 R9_1 R9_2 R9_3
+ B_T B_0 B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8A B_8B B_9A B_9B
+ B_R7_0 B_R7_1 B_R7_2 B_R7_3 B_R8_0 B_R8_1 B_R8_2 B_R8_3 B_R9_0 B_R9_1 B_R9_2 B_R9_3

* flip gate line
XBOOT OUT flip_gate PH2 PH2B VDD VSS switches_boost
CW_FG flip_gate VSS 15f  $ wire load estimate, 150 um of met2 along the half at 0.1 fF/um

* unity feedback switch
* The p side carries the switch at 1.05 V, and the n side conducts only at
* the fast corners. A wider p device injects a code-dependent charge onto
* the top plate, while a narrower one lets the sample loop ring at ss_cold.
XDTP PH1EB VSS VSS VDD VDD top_p sky130_fd_sc_hd__buf_4
XDTN PH1E  VSS VSS VDD VDD top_n sky130_fd_sc_hd__buf_2
XMTP OUT top_p TOP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   $ 280 ohm at ss_cold, see above
XMTN OUT top_n TOP VSS sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* binary groups
* At ss_cold with the cap-high unit, the sample switches bring the MSB
* bottom plates to within about 1 mV of the references before PH1S ends,
* and the flip switches keep every pole above 750 MHz. The short cancels
* the full-scale step only where the bottom plates have arrived, and the
* VREFP and VREFN sides are matched in speed so that the step moves the
* top-plate common mode little. Below about 1 um the lvt sample device loses
* strength to narrow-width effects, so groups 4 and 5 are wider than their
* weight suggests.
XGT  B_T  S_T  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group                                  $ minimum devices
XG0  B_0  S_0  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group                                  $ minimum devices
XG1  B_1  S_1  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group                                  $ minimum devices
XG2  B_2  S_2  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group                                  $ minimum devices
XG3  B_3  S_3  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=1    wrefn=1    wflip=0.6  $ 8 units
XG4  B_4  S_4  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=2    wrefn=2.5  wflip=0.9  $ 16 units
XG5  B_5  S_5  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=4    wrefn=4    wflip=1.75 $ 32 units
XG6  B_6  S_6  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=8    wrefn=6    wflip=3.5  $ 64 units
XG7  B_7  S_7  OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=15   wrefn=12   wflip=7    $ 126 units
XG8A B_8A S_8A OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=15   wrefn=12   wflip=7    $ 127 units
XG8B B_8B S_8B OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=15   wrefn=12   wflip=7    $ 127 units
XG9A B_9A S_9A OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=30   wrefn=24   wflip=14   $ 255 units
XG9B B_9B S_9B OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_group wrefp=30   wrefn=24   wflip=14   $ 255 units

* trims
* Every trim follows the select of its MSB, group A for bits 8 and 9.
XT7_0 B_R7_0 S_7  R7_0 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT7_1 B_R7_1 S_7  R7_1 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT7_2 B_R7_2 S_7  R7_2 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT7_3 B_R7_3 S_7  R7_3 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim wflip=1.5 wtgp=6 wtgn=3    $ two units, widths from 1, 4 and 2 for the plate-side enable gate
XT8_0 B_R8_0 S_8A R8_0 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT8_1 B_R8_1 S_8A R8_1 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT8_2 B_R8_2 S_8A R8_2 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT8_3 B_R8_3 S_8A R8_3 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim wflip=1.5 wtgp=6 wtgn=3    $ two units, widths from 1, 4 and 2 for the plate-side enable gate
XT9_0 B_R9_0 S_9A R9_0 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT9_1 B_R9_1 S_9A R9_1 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT9_2 B_R9_2 S_9A R9_2 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim
XT9_3 B_R9_3 S_9A R9_3 OUT flip_gate PH1 PH1B VREFP VREFN VDD VSS switches_trim wflip=1.5 wtgp=6 wtgn=3    $ two units, widths from 1, 4 and 2 for the plate-side enable gate

.ends switches_half

*------------------------------------------------------------------------------
* Switch network
*------------------------------------------------------------------------------
.subckt switches VDD VSS VREFP VREFN TOPP TOPN OUTP OUTM PH1 PH1B PH1E PH1EB
+ PH1S PH1SB PH2 PH2B
+ SP_T SP_0 SP_1 SP_2 SP_3 SP_4 SP_5 SP_6 SP_7 SP_8A SP_8B SP_9A SP_9B
+ SN_T SN_0 SN_1 SN_2 SN_3 SN_4 SN_5 SN_6 SN_7 SN_8A SN_8B SN_9A SN_9B
+ RP7_0 RP7_1 RP7_2 RP7_3 RP8_0 RP8_1 RP8_2 RP8_3 RP9_0 RP9_1 RP9_2 RP9_3
+ RN7_0 RN7_1 RN7_2 RN7_3 RN8_0 RN8_1 RN8_2 RN8_3 RN9_0 RN9_1 RN9_2 RN9_3
+ BP_T BP_0 BP_1 BP_2 BP_3 BP_4 BP_5 BP_6 BP_7 BP_8A BP_8B BP_9A BP_9B
+ BP_R7_0 BP_R7_1 BP_R7_2 BP_R7_3 BP_R8_0 BP_R8_1 BP_R8_2 BP_R8_3
+ BP_R9_0 BP_R9_1 BP_R9_2 BP_R9_3
+ BN_T BN_0 BN_1 BN_2 BN_3 BN_4 BN_5 BN_6 BN_7 BN_8A BN_8B BN_9A BN_9B
+ BN_R7_0 BN_R7_1 BN_R7_2 BN_R7_3 BN_R8_0 BN_R8_1 BN_R8_2 BN_R8_3
+ BN_R9_0 BN_R9_1 BN_R9_2 BN_R9_3

* P half
XHP VDD VSS VREFP VREFN TOPP OUTP PH1 PH1B PH1E PH1EB PH2 PH2B
+ SP_T SP_0 SP_1 SP_2 SP_3 SP_4 SP_5 SP_6 SP_7 SP_8A SP_8B SP_9A SP_9B
+ RP7_0 RP7_1 RP7_2 RP7_3 RP8_0 RP8_1 RP8_2 RP8_3 RP9_0 RP9_1 RP9_2 RP9_3
+ BP_T BP_0 BP_1 BP_2 BP_3 BP_4 BP_5 BP_6 BP_7 BP_8A BP_8B BP_9A BP_9B
+ BP_R7_0 BP_R7_1 BP_R7_2 BP_R7_3 BP_R8_0 BP_R8_1 BP_R8_2 BP_R8_3
+ BP_R9_0 BP_R9_1 BP_R9_2 BP_R9_3
+ switches_half

* N half
XHN VDD VSS VREFP VREFN TOPN OUTM PH1 PH1B PH1E PH1EB PH2 PH2B
+ SN_T SN_0 SN_1 SN_2 SN_3 SN_4 SN_5 SN_6 SN_7 SN_8A SN_8B SN_9A SN_9B
+ RN7_0 RN7_1 RN7_2 RN7_3 RN8_0 RN8_1 RN8_2 RN8_3 RN9_0 RN9_1 RN9_2 RN9_3
+ BN_T BN_0 BN_1 BN_2 BN_3 BN_4 BN_5 BN_6 BN_7 BN_8A BN_8B BN_9A BN_9B
+ BN_R7_0 BN_R7_1 BN_R7_2 BN_R7_3 BN_R8_0 BN_R8_1 BN_R8_2 BN_R8_3
+ BN_R9_0 BN_R9_1 BN_R9_2 BN_R9_3
+ switches_half

* top-plate short
XDSP PH1SB VSS VSS VDD VDD short_p sky130_fd_sc_hd__buf_4
XDSN PH1S  VSS VSS VDD VDD short_n sky130_fd_sc_hd__buf_2
XMSP TOPP short_p TOPN VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 210 ohm at ss_cold, clears the top plates within PH1S
XMSN TOPP short_n TOPN VSS sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

.ends switches
