*------------------------------------------------------------------------------
* comparator.spice  Auto-zeroed calibration comparator
*------------------------------------------------------------------------------

.subckt comparator VDD VSS INP INM VCM VBN PH1 PH1B PH2 PH2B STROBE STROBEB
+ EN OUT

*------------------------------------------------------------------------------
* Input switches
*------------------------------------------------------------------------------
* signal in PH2
XSIP  INP   PH2   g1p   VSS   sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.15 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58      $ lvt conducts at 1.05 V, wide for its noise
XSIPP INP   PH2B  g1p   VDD   sky130_fd_pr__pfet_01v8      W=48   L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ low Ron, its noise adds at the input
XSIM  INM   PH2   g1m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.15 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58      $ matches XSIP
XSIMP INM   PH2B  g1m   VDD   sky130_fd_pr__pfet_01v8      W=48   L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ matches XSIPP

* common mode in PH1
XZIP  VCM   PH1   g1p   VSS   sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.15 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58      $ same as the signal switch
XZIPP VCM   PH1B  g1p   VDD   sky130_fd_pr__pfet_01v8      W=48   L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ same as the signal switch
XZIM  VCM   PH1   g1m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.15 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58      $ same as the signal switch
XZIMP VCM   PH1B  g1m   VDD   sky130_fd_pr__pfet_01v8      W=48   L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ same as the signal switch

*------------------------------------------------------------------------------
* Preamplifier stage 1
*------------------------------------------------------------------------------
XR1P  VDD   o1m   VSS         sky130_fd_pr__res_high_po    w=0.5   l=12.5                                              $ 8.7 kOhm, 0.78 V drop, gain 13
XR1M  VDD   o1p   VSS         sky130_fd_pr__res_high_po    w=0.5   l=12.5                                              $ matches XR1P
XM1P  o1m   g1p   s1    VSS   sky130_fd_pr__nfet_01v8_lvt  W=120  L=0.35 nf=1 ad=34.8  as=34.8  pd=240.6 ps=240.6      $ area for offset and flicker, short of loading the OTA
XM1M  o1p   g1m   s1    VSS   sky130_fd_pr__nfet_01v8_lvt  W=120  L=0.35 nf=1 ad=34.8  as=34.8  pd=240.6 ps=240.6      $ matches XM1P

* band limit
* Wired across the outputs in both phases, so that the noise frozen on the
* storage capacitors at the PH1 fall is band-limited too. The overload clear
* empties it. The stage current was tripled on a third of the load in place
* of a larger capacitor, because 650 fF on the old load left 175 to 605 uV of
* residual offset in mismatch runs, the stored offset not having settled.
XC1L  o1p   o1m               sky130_fd_pr__cap_mim_m3_1   w=13    l=13                                                $ 340 fF, noise bandwidth against PH1 settling

* overload clear
XKO1  o1p   rst   o1m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=12   L=0.15 nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58      $ clears 1.3 V to 0.3 % with the band-limit capacitor on
XKO1P o1p   rstb  o1m   VDD   sky130_fd_pr__pfet_01v8      W=24   L=0.15 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58      $ pairs with XKO1

* tail, 180 uA
XE1   s1    EN    t1    VSS   sky130_fd_pr__nfet_01v8      W=12   L=0.15 nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58      $ enable, under 20 mV drop
XT1A  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ bias mirror unit, 10 uA
XT1B  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1C  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1D  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1E  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1F  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1G  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1H  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1I  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1J  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1K  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1L  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1M  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1N  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1O  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1P  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1Q  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit
XT1R  t1    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit

* offset storage
XC1P  o1p   g2p               sky130_fd_pr__cap_mim_m3_1   w=12.3  l=12.3                                              $ 300 fF, divider 0.84 with the stage 2 gate, halves kT/C
XC1M  o1m   g2m               sky130_fd_pr__cap_mim_m3_1   w=12.3  l=12.3                                              $ matches XC1P
XZ2P  VCM   PH1   g2p   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ small for low charge injection
XZ2PP VCM   PH1B  g2p   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ small for low charge injection
XZ2M  VCM   PH1   g2m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ matches XZ2P
XZ2MP VCM   PH1B  g2m   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ matches XZ2PP
XKG2  g2p   rst   g2m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ removes the overload step on the gates
XKG2P g2p   rstb  g2m   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ pairs with XKG2

*------------------------------------------------------------------------------
* Preamplifier stage 2
*------------------------------------------------------------------------------
XR2P  VDD   o2m   VSS         sky130_fd_pr__res_high_po    w=0.5   l=100                                               $ 67 kOhm, 0.65 V drop, gain 11
XR2M  VDD   o2p   VSS         sky130_fd_pr__res_high_po    w=0.5   l=100                                               $ matches XR2P
XM2P  o2m   g2p   s2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58      $ small gate keeps the XC1 divider high
XM2M  o2p   g2m   s2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58      $ matches XM2P
* band limit
XC2L  o2p   o2m               sky130_fd_pr__cap_mim_m3_1   w=4     l=4                                                 $ 32 fF, small so stage 2 settles its offset in PH1

* overload clear
XKO2  o2p   rst   o2m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ clears a full swing in under 1 ns
XKO2P o2p   rstb  o2m   VDD   sky130_fd_pr__pfet_01v8      W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58      $ pairs with XKO2

* tail, 20 uA
XE2   s2    EN    t2    VSS   sky130_fd_pr__nfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ enable, under 20 mV drop
XT2A  t2    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ bias mirror unit, 10 uA
XT2B  t2    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ unit

* offset storage
XC2P  o2p   g3p               sky130_fd_pr__cap_mim_m3_1   w=8.7   l=8.7                                               $ 150 fF, divider 0.85 with the latch gate
XC2M  o2m   g3m               sky130_fd_pr__cap_mim_m3_1   w=8.7   l=8.7                                               $ matches XC2P
XZ3P  VCM   PH1   g3p   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ small for low charge injection
XZ3PP VCM   PH1B  g3p   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ small for low charge injection
XZ3M  VCM   PH1   g3m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ matches XZ3P
XZ3MP VCM   PH1B  g3m   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ matches XZ3PP
XKG3  g3p   rst   g3m   VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58       $ removes the overload step on the gates
XKG3P g3p   rstb  g3m   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ pairs with XKG3

*------------------------------------------------------------------------------
* StrongARM latch
*------------------------------------------------------------------------------
XCK   STROBE EN     VSS    VSS    VDD    VDD    clock  sky130_fd_sc_hd__and2_2                                         $ no evaluation while disabled

XL0   xt    clock VSS   VSS   sky130_fd_pr__nfet_01v8      W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ fast tail
XL1P  xp    g3p   xt    VSS   sky130_fd_pr__nfet_01v8      W=12   L=1    nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58      $ area for a 1.4 mV pair offset
XL1M  xm    g3m   xt    VSS   sky130_fd_pr__nfet_01v8      W=12   L=1    nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58      $ matches XL1P
XL2P  lp    lm    xp    VSS   sky130_fd_pr__nfet_01v8      W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ L=0.5 for matching
XL2M  lm    lp    xm    VSS   sky130_fd_pr__nfet_01v8      W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ matches XL2P
XL3P  lp    lm    VDD   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ L=0.5 for matching
XL3M  lm    lp    VDD   VDD   sky130_fd_pr__pfet_01v8      W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58       $ matches XL3P

* reset
* XL5 is released about 0.15 ns after the tail switches on, so the input
* pair's channel charge is drawn through it. Released with the tail, it let
* that charge lift xp and xm about 0.45 V above VDD.
XCD   clock  VSS    VSS    VDD    VDD    late   sky130_fd_sc_hd__clkdlybuf4s15_1
XL4P  lp    clock VDD   VDD   sky130_fd_pr__pfet_01v8      W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ holds the high output when the low side resets
XL4M  lm    clock VDD   VDD   sky130_fd_pr__pfet_01v8      W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ matches XL4P
XL5P  xp    late  VDD   VDD   sky130_fd_pr__pfet_01v8      W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ absorbs the input pair's channel charge
XL5M  xm    late  VDD   VDD   sky130_fd_pr__pfet_01v8      W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58       $ matches XL5P

*------------------------------------------------------------------------------
* Decision hold
*------------------------------------------------------------------------------
* The latch side with the higher input pulls low, so lp low sets OUT. The
* inverters give both latch outputs the same load whatever the held state.
XB1   lp     VSS    VSS    VDD    VDD    sp     sky130_fd_sc_hd__inv_1                                                 $ small, equal load on both latch outputs
XB2   lm     VSS    VSS    VDD    VDD    sm     sky130_fd_sc_hd__inv_1
XH1   sm     qb     VSS    VSS    VDD    VDD    q      sky130_fd_sc_hd__nor2_1
XH2   sp     q      VSS    VSS    VDD    VDD    qb     sky130_fd_sc_hd__nor2_1
XH3   q      EN     VSS    VSS    VDD    VDD    OUT    sky130_fd_sc_hd__and2_2                                         $ OUT low while disabled

*------------------------------------------------------------------------------
* Overload clear pulse
*------------------------------------------------------------------------------
* The preamplifier outputs and the stored-offset nodes are shorted for about
* 3 ns at the start of PH1. A 0.5 V input drives both stages to full swing,
* and the load RC alone would still hold millivolts of it when the offset is
* sampled.
XPE   PH1    EN     VSS    VSS    VDD    VDD    pd0    sky130_fd_sc_hd__and2_1                                         $ chain stays quiet while disabled
XP1   pd0    VSS    VSS    VDD    VDD    pd1    sky130_fd_sc_hd__clkdlybuf4s50_1                                       $ eight cells of about 0.33 ns
XP2   pd1    VSS    VSS    VDD    VDD    pd2    sky130_fd_sc_hd__clkdlybuf4s50_1
XP3   pd2    VSS    VSS    VDD    VDD    pd3    sky130_fd_sc_hd__clkdlybuf4s50_1
XP4   pd3    VSS    VSS    VDD    VDD    pd4    sky130_fd_sc_hd__clkdlybuf4s50_1
XP5   pd4    VSS    VSS    VDD    VDD    pd5    sky130_fd_sc_hd__clkdlybuf4s50_1
XP6   pd5    VSS    VSS    VDD    VDD    pd6    sky130_fd_sc_hd__clkdlybuf4s50_1
XP7   pd6    VSS    VSS    VDD    VDD    pd7    sky130_fd_sc_hd__clkdlybuf4s50_1
XP8   pd7    VSS    VSS    VDD    VDD    pd8    sky130_fd_sc_hd__clkdlybuf4s50_1
XPI   pd0    VSS    VSS    VDD    VDD    pd0n   sky130_fd_sc_hd__inv_1
XPG   pd0n   pd8    VSS    VSS    VDD    VDD    rst    sky130_fd_sc_hd__nor2_1
XPN   rst    VSS    VSS    VDD    VDD    rstb   sky130_fd_sc_hd__inv_1

.ends comparator
