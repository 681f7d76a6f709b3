*------------------------------------------------------------------------------
* ota.spice  Folded-cascode OTA with common-mode feedback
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
XM1   FOLDM      INP     TAIL       VSS sky130_fd_pr__nfet_01v8 W=72   L=0.3  nf=18 ad=10.44  as=11.6   pd=77.22  ps=85.8    $ gm 2.9 mS at 154 uA, Cgs small beside 9.5 pF
XM2   FOLDP      INM     TAIL       VSS sky130_fd_pr__nfet_01v8 W=72   L=0.3  nf=18 ad=10.44  as=11.6   pd=77.22  ps=85.8    $ as XM1
XM3   TAIL       VBN     VSS        VSS sky130_fd_pr__nfet_01v8 W=66   L=1    nf=33 ad=9.86   as=9.86   pd=77.86  ps=77.86   $ 33 reference units, 308 uA

*------------------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------------------
* The CMFB sets about half of the PMOS current. The fixed part comes from
* the PMOS reference, whose ratio to the NMOS units moves by up to 6 %
* across the corners, and the CMFB pair must correct whatever the fixed
* part misses as a static error. A larger CMFB part would load CMFB more
* and cost common-mode phase margin.
* With one output at 1.3 V and VDD at 1.7 V the sources and the cascode
* share 0.4 V. L = 0.35 on the sources and 0.6 uA/um in the cascodes keep
* both at least 70 mV out of triode at ss_hot.
XM4   FOLDP      VBP     VDD        VDD sky130_fd_pr__pfet_01v8 W=110  L=0.35 nf=22 ad=15.95  as=17.4   pd=116.38 ps=126.96  $ fixed part, 11 PMOS units
XM5   FOLDM      VBP     VDD        VDD sky130_fd_pr__pfet_01v8 W=110  L=0.35 nf=22 ad=15.95  as=17.4   pd=116.38 ps=126.96  $ as XM4
XM6   FOLDP      CMFB    VDD        VDD sky130_fd_pr__pfet_01v8 W=130  L=0.35 nf=26 ad=18.85  as=20.3   pd=137.54 ps=148.12  $ CMFB part, 2.5 times XM18
XM7   FOLDM      CMFB    VDD        VDD sky130_fd_pr__pfet_01v8 W=130  L=0.35 nf=26 ad=18.85  as=20.3   pd=137.54 ps=148.12  $ as XM6
XM8   OUTP       VCASP   FOLDP      VDD sky130_fd_pr__pfet_01v8 W=120  L=0.25 nf=24 ad=17.4   as=18.85  pd=126.96 ps=137.54  $ 75 uA at 0.6 uA/um, short L keeps the fold pole high
XM9   OUTM       VCASP   FOLDM      VDD sky130_fd_pr__pfet_01v8 W=120  L=0.25 nf=24 ad=17.4   as=18.85  pd=126.96 ps=137.54  $ as XM8
XM10  OUTP       VCASN   SINKP      VSS sky130_fd_pr__nfet_01v8 W=16   L=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74   $ Vdsat 0.12 V, output down to 0.5 V
XM11  OUTM       VCASN   SINKM      VSS sky130_fd_pr__nfet_01v8 W=16   L=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74   $ as XM10
XM12  SINKP      VBN     VSS        VSS sky130_fd_pr__nfet_01v8 W=16   L=1    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9    $ 8 reference units, 75 uA
XM13  SINKM      VBN     VSS        VSS sky130_fd_pr__nfet_01v8 W=16   L=1    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9    $ as XM12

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
* Each sense resistor loads its output. At 1 MOhm they cost 2.3 dB of DC
* gain at tt, against 4.1 dB at 500 kOhm.
XR1  OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1076  $ 1 MOhm
XR2  OUTM CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1076  $ as XR1
XC1  OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward
XC2  OUTM CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward

*------------------------------------------------------------------------------
* CMFB amplifier
*------------------------------------------------------------------------------
XM14  CMDUMP     CMSENSE CMTAIL     VSS sky130_fd_pr__nfet_01v8 W=40   L=0.5  nf=10 ad=5.8    as=6.96   pd=42.9   ps=51.48   $ weak inversion, 47 uA each side
XM15  CMFB       VCM     CMTAIL     VSS sky130_fd_pr__nfet_01v8 W=40   L=0.5  nf=10 ad=5.8    as=6.96   pd=42.9   ps=51.48   $ as XM14
XM16  CMTAIL     VBN     VSS        VSS sky130_fd_pr__nfet_01v8 W=20   L=1    nf=10 ad=2.9    as=3.48   pd=22.9   ps=27.48   $ 10 reference units, 93 uA
XM17  dump_drain CMDUMP  VDD        VDD sky130_fd_pr__pfet_01v8 W=52   L=0.35 nf=10 ad=7.54   as=9.048  pd=54.9   ps=65.88   $ matches the XM18 load
XM17C CMDUMP     VCASP   dump_drain VDD sky130_fd_pr__pfet_01v8 W=72   L=0.25 nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06   $ as XM18C
XM18  cmfb_drain CMFB    VDD        VDD sky130_fd_pr__pfet_01v8 W=52   L=0.35 nf=10 ad=7.54   as=9.048  pd=54.9   ps=65.88   $ 2.5 to XM6 balances the pair near tt
XM18C CMFB       VCASP   cmfb_drain VDD sky130_fd_pr__pfet_01v8 W=72   L=0.25 nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06   $ 0.65 uA/um as XM8, holds the XM18 drain at the folding-node voltage

.ends cmfb
