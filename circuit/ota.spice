*------------------------------------------------------------------------------
* ota.spice Folded-cascode OTA with common-mode feedback
*------------------------------------------------------------------------------
.subckt ota VDD VSS INP INM OUTP OUTM VCM VBN VBP VCASN VCASP
XCORE VDD VSS INP INM OUTP OUTM VBN VBP VCASN VCASP CMFB ota_core
XCMFB VDD VSS OUTP OUTM VCM VBN VCASP CMFB cmfb
.ends ota

* The CMFB amplifier is its own subcircuit so that the loop testbench can
* break the common-mode loop at CMFB.
.subckt ota_core VDD VSS INP INM OUTP OUTM VBN VBP VCASN VCASP CMFB

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
XM1  FOLDM INP TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm 1.6 mS at 84 uA, Cgs small beside 9.5 pF
XM2  FOLDP INM TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm 1.6 mS at 84 uA, Cgs small beside 9.5 pF
XM3  TAIL  VBN VSS  VSS sky130_fd_pr__nfet_01v8 W=36 L=1   nf=18 ad=5.22 as=5.8  pd=41.22 ps=45.8  $ 18 reference units, 168 uA

*------------------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------------------
* The CMFB sets more than half of the PMOS current. The fixed part comes
* from the PMOS reference, whose ratio to the NMOS units moves by up to 6 %
* across the corners, and the CMFB pair must correct whatever the fixed
* part misses as a static error. A larger CMFB part would load CMFB more
* and cost common-mode phase margin.
XM4  FOLDP VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=60  L=0.5  nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06  $ fixed part, 6 PMOS units
XM5  FOLDM VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=60  L=0.5  nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06  $ fixed part, 6 PMOS units
XM6  FOLDP CMFB  VDD   VDD sky130_fd_pr__pfet_01v8 W=80  L=0.5  nf=16 ad=11.6  as=13.05 pd=84.64 ps=95.22  $ CMFB part, 2.5 times XM18
XM7  FOLDM CMFB  VDD   VDD sky130_fd_pr__pfet_01v8 W=80  L=0.5  nf=16 ad=11.6  as=13.05 pd=84.64 ps=95.22  $ CMFB part, 2.5 times XM18
XM8  OUTP  VCASP FOLDP VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ short L keeps the fold pole near 1 GHz
XM9  OUTM  VCASP FOLDM VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ short L keeps the fold pole near 1 GHz
XM10 OUTP  VCASN SINKP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ Vdsat 0.12 V, output down to 0.5 V
XM11 OUTM  VCASN SINKM VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ Vdsat 0.12 V, output down to 0.5 V
XM12 SINKP VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=10 L=1    nf=5  ad=1.74  as=1.74  pd=13.74 ps=13.74  $ 5 reference units, 47 uA
XM13 SINKM VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=10 L=1    nf=5  ad=1.74  as=1.74  pd=13.74 ps=13.74  $ 5 reference units, 47 uA

*------------------------------------------------------------------------------
* Wire loads, estimated
*------------------------------------------------------------------------------
* 0.1 fF/um: met3 of 1 um over field, area and fringe from the kit's
* extraction rules (12.4 aF/um2, 41 aF/um an edge), plus neighbours
CWOP OUTP VSS 20f  $ 200 um, across the half's switch row to buffer and comparator
CWOM OUTM VSS 20f  $ as CWOP
CWIP INP  VSS 4f   $ 40 um from the array edge, beyond its extracted wiring
CWIM INM  VSS 4f   $ as CWIP

.ends ota_core

.subckt cmfb VDD VSS OUTP OUTM VCM VBN VCASP CMFB

*------------------------------------------------------------------------------
* Common-mode sense
*------------------------------------------------------------------------------
XR1  OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=538  $ 500 kOhm, sets the DC gain floor
XR2  OUTM CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=538  $ 500 kOhm, sets the DC gain floor
XC1  OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward
XC2  OUTM CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward

*------------------------------------------------------------------------------
* CMFB amplifier
*------------------------------------------------------------------------------
XM14  CMDUMP     CMSENSE CMTAIL     VSS sky130_fd_pr__nfet_01v8 W=24   L=0.5  nf=6 ad=3.48  as=4.64  pd=25.74 ps=34.32  $ weak inversion, 28 uA each side
XM15  CMFB       VCM     CMTAIL     VSS sky130_fd_pr__nfet_01v8 W=24   L=0.5  nf=6 ad=3.48  as=4.64  pd=25.74 ps=34.32  $ weak inversion, 28 uA each side
XM16  CMTAIL     VBN     VSS        VSS sky130_fd_pr__nfet_01v8 W=12   L=1    nf=6 ad=1.74  as=2.32  pd=13.74 ps=18.32  $ 6 reference units, 55 uA
XM17  dump_drain CMDUMP  VDD        VDD sky130_fd_pr__pfet_01v8 W=32   L=0.5  nf=6 ad=4.64  as=6.187 pd=33.75 ps=45.0   $ matches the XM18 load
XM17C CMDUMP     VCASP   dump_drain VDD sky130_fd_pr__pfet_01v8 W=24   L=0.25 nf=6 ad=3.48  as=4.64  pd=25.74 ps=34.32
XM18  cmfb_drain CMFB    VDD        VDD sky130_fd_pr__pfet_01v8 W=32   L=0.5  nf=6 ad=4.64  as=6.187 pd=33.75 ps=45.0   $ 2.5 to XM6 balances the pair near tt
XM18C CMFB       VCASP   cmfb_drain VDD sky130_fd_pr__pfet_01v8 W=24   L=0.25 nf=6 ad=3.48  as=4.64  pd=25.74 ps=34.32  $ holds the XM18 drain at the folding-node voltage

.ends cmfb
