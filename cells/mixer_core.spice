* ==========================================================================
* mixer_core.spice -- eight-phase pulse shapers, switches and hold capacitors
* ==========================================================================

.subckt mixer_core CK CKB W0 W1 W2 W3 W4 W5 W6 W7 RFP RFN BB0 BB1 BB2 BB3
+ BB4 BB5 BB6 BB7 VDD VSS

* Adjacent pulses come from opposite clock halves. Every shaper stage is
* skewed towards the path that ends a pulse, so that a pulse falls before
* the next one rises. The skew alone sets the gap, which scales with the
* corner. On the extracted core it is about 40 ps at sf_n40C_1v98, the
* narrowest crossing, 47 ps at ff, 53 ps at tt and 78 to 88 ps at ss.

* ---- phase 0: CK, RFP to BB0, RFN to BB4 ----
* NAND with CK next to the output; the weak series pull-down delays the rise
XMPC0     nand0      CK         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW0     nand0      W0         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ holds nand high while the window is shut
XMNC0     nand0      CK         stack0     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW0     stack0     W0         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
* fast pull-down
XMPA0     drive0a    nand0      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA0     drive0a    nand0      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
* fast pull-up; the 2 um pull-down sets most of the gap
XMPB0     drive0b    drive0a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB0     drive0b    drive0a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* driver: 60 to 80 ps edges into two switch gates, falls faster than it rises
XMPD0     g0         drive0b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND0     g0         drive0b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* switches: 40 um gives Rsw of 25 ohm at tt
XMSP0     RFP        g0         BB0        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN0     RFN        g0         BB4        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH0      BB0        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5  $ 7.9 pF, within the 30 um cell limit

* ---- phase 1: CKB, RFP to BB1, RFN to BB5 ----
* sizes as phase 0
XMPC1     nand1      CKB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW1     nand1      W1         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC1     nand1      CKB        stack1     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW1     stack1     W1         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA1     drive1a    nand1      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA1     drive1a    nand1      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB1     drive1b    drive1a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB1     drive1b    drive1a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD1     g1         drive1b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND1     g1         drive1b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP1     RFP        g1         BB1        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN1     RFN        g1         BB5        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH1      BB1        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 2: CK, RFP to BB2, RFN to BB6 ----
* sizes as phase 0
XMPC2     nand2      CK         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW2     nand2      W2         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC2     nand2      CK         stack2     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW2     stack2     W2         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA2     drive2a    nand2      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA2     drive2a    nand2      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB2     drive2b    drive2a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB2     drive2b    drive2a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD2     g2         drive2b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND2     g2         drive2b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP2     RFP        g2         BB2        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN2     RFN        g2         BB6        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH2      BB2        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 3: CKB, RFP to BB3, RFN to BB7 ----
* sizes as phase 0
XMPC3     nand3      CKB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW3     nand3      W3         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC3     nand3      CKB        stack3     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW3     stack3     W3         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA3     drive3a    nand3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA3     drive3a    nand3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB3     drive3b    drive3a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB3     drive3b    drive3a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD3     g3         drive3b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND3     g3         drive3b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP3     RFP        g3         BB3        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN3     RFN        g3         BB7        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH3      BB3        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 4: CK, RFP to BB4, RFN to BB0 ----
* sizes as phase 0
XMPC4     nand4      CK         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW4     nand4      W4         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC4     nand4      CK         stack4     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW4     stack4     W4         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA4     drive4a    nand4      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA4     drive4a    nand4      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB4     drive4b    drive4a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB4     drive4b    drive4a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD4     g4         drive4b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND4     g4         drive4b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP4     RFP        g4         BB4        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN4     RFN        g4         BB0        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH4      BB4        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 5: CKB, RFP to BB5, RFN to BB1 ----
* sizes as phase 0
XMPC5     nand5      CKB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW5     nand5      W5         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC5     nand5      CKB        stack5     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW5     stack5     W5         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA5     drive5a    nand5      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA5     drive5a    nand5      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB5     drive5b    drive5a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB5     drive5b    drive5a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD5     g5         drive5b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND5     g5         drive5b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP5     RFP        g5         BB5        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN5     RFN        g5         BB1        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH5      BB5        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 6: CK, RFP to BB6, RFN to BB2 ----
* sizes as phase 0
XMPC6     nand6      CK         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW6     nand6      W6         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC6     nand6      CK         stack6     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW6     stack6     W6         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA6     drive6a    nand6      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA6     drive6a    nand6      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB6     drive6b    drive6a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB6     drive6b    drive6a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD6     g6         drive6b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND6     g6         drive6b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP6     RFP        g6         BB6        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN6     RFN        g6         BB2        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH6      BB6        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

* ---- phase 7: CKB, RFP to BB7, RFN to BB3 ----
* sizes as phase 0
XMPC7     nand7      CKB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW7     nand7      W7         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC7     nand7      CKB        stack7     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNW7     stack7     W7         VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPA7     drive7a    nand7      VDD        VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNA7     drive7a    nand7      VSS        VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
XMPB7     drive7b    drive7a    VDD        VDD  sky130_fd_pr__pfet_01v8  w=7    l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNB7     drive7b    drive7a    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD7     g7         drive7b    VDD        VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.15 nf=3  ad=3.867  as=3.867  pd=27.827 ps=27.827
XMND7     g7         drive7b    VSS        VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMSP7     RFP        g7         BB7        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMSN7     RFN        g7         BB3        VSS  sky130_fd_pr__nfet_01v8  w=40   l=0.15 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XCH7      BB7        VSS        sky130_fd_pr__cap_mim_m3_1  w=28 l=28 m=5

.ends mixer_core
