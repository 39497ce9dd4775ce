* ==========================================================================
* bias.spice -- constant-gm reference, start-up and gate biases
* ==========================================================================

.subckt bias PBIAS GBIAS NBIAS VCM PD PDB FS FSB VDD VSS

* ---- beta-multiplier core ----
* 8:1 pair in moderate inversion, 10 uA a branch at tt
xcore_pd   pgate pgate VDD   VDD sky130_fd_pr__pfet_01v8 w=16   l=1   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xcore_pm   ngate pgate VDD   VDD sky130_fd_pr__pfet_01v8 w=16   l=1   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xcore_nd   ngate ngate VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_nk   pgate ngate nsrc  VSS sky130_fd_pr__nfet_01v8 w=32   l=1   nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9
xcore_rs   nsrc  VSS   VSS       sky130_fd_pr__res_high_po w=1 l=30

* ---- start-up ----
* The pull-up draws 0.4 to 1.3 uA whenever PD is low. The kick device
* pulls pgate to VSS, not to ngate, because a kick into ngate held both
* gates near 0.56 V at ss_n40C_1v62, a stable state at 0.4 uA.
xsu_pull   xstart PD     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense  xstart ngate  VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_kick   pgate  xstart VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NBIAS reference diode ----
* BBLNA mirrors sit behind large resistors, so this diode carries the
* mirrored 10 uA and nothing else.
xnb_src    NBIAS pgate VDD   VDD sky130_fd_pr__pfet_01v8 w=16   l=1   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xnb_diode  NBIAS NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- PBIAS for gm-cell tails ----
* 8 uA into six 2 x 2 um fingers, the unit finger of every tail
xpb_sink   PBIAS ngate VSS   VSS sky130_fd_pr__nfet_01v8 w=3.2  l=1   nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
xpb_diode  PBIAS PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=12   l=2   nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3

* ---- GBIAS ----
* About 0.15 V, low enough that the gm-cell tails keep 0.4 V at
* ss_n40C_1v62, where the input pair needs 1.1 V of source-gate voltage.
xgb_src    GBIAS pgate VDD   VDD sky130_fd_pr__pfet_01v8 w=8    l=1   nf=2 ad=1.16 as=2.32 pd=8.60 ps=17.2
xgb_res    GBIAS VSS   VSS       sky130_fd_pr__res_high_po w=1 l=90

* ---- VCM ----
* A diode at the core's current density sits near 0.72 V at every
* corner, and a divider across it gives 0.35 V.
xcm_src    vref  pgate VDD   VDD sky130_fd_pr__pfet_01v8 w=16   l=1   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xcm_diode  vref  vref  VSS   VSS sky130_fd_pr__nfet_01v8 w=3.2  l=1   nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
xcm_rtop   vref  VCM   VSS       sky130_fd_pr__res_high_po w=1 l=390
xcm_rbot   VCM   VSS   VSS       sky130_fd_pr__res_high_po w=1 l=370

* ---- power-down clamps ----
* The core sits in its zero-current state, every PMOS mirror is off
* through pgate and the outputs rest at the rails that turn their loads
* off. vref and nsrc follow VCM and VSS through their resistors.
xpd_pgate  pgate  PDB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_ngate  ngate  PD     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_start  xstart PD     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pbias  PBIAS  PDB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_nbias  NBIAS  PD     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_gbias  GBIAS  PD     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_vcm    VCM    PD     VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- fast-settle gate ----
* The copies below mirror pgate through fgate only while FS is high
* and PD is low. The pass device opens before the pull-up closes on a
* falling FS, so pgate never sees VDD through it.
xfs_pass   fgate  FS     pgate VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs_off    fgate  FS     VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfs_pdoff  fgate  PDB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- fast-settle copies ----
* While FS is high NBIAS, GBIAS and VCM are driven by a larger copy of
* their own source and load as well. A copy made of the same unit devices
* gives the same voltage, so the node keeps its value when FS falls. Every
* switch sits at a source, in a resistor's foot or where no current flows
* once settled, so its drop is a few mV at most. PBIAS has no copy,
* because it settles in time by itself and the tails follow its copy's
* mismatch by up to 20 mV at the I and Q outputs.

* NBIAS, four times
* The weak pull-up holds the copy's source at VDD while FS is low, because
* left floating it stopped direct Newton iteration in the stability bench.
xfs_nb_src   NBIAS  fgate  VDD    VDD sky130_fd_pr__pfet_01v8 w=64   l=1    nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xfs_nb_dio   NBIAS  NBIAS  nb_sw  VSS sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.7
xfs_nb_sw    nb_sw  FS     VSS    VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xfs_nb_off   nb_sw  FS     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    nf=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* GBIAS, four times
xfs_gb_src   GBIAS  fgate  VDD    VDD sky130_fd_pr__pfet_01v8 w=32   l=1    nf=8  ad=4.64 as=5.80 pd=34.3 ps=42.9
xfs_gb_res1  GBIAS  gb_sw  VSS        sky130_fd_pr__res_high_po w=1 l=90
xfs_gb_res2  GBIAS  gb_sw  VSS        sky130_fd_pr__res_high_po w=1 l=90
xfs_gb_res3  GBIAS  gb_sw  VSS        sky130_fd_pr__res_high_po w=1 l=90
xfs_gb_res4  GBIAS  gb_sw  VSS        sky130_fd_pr__res_high_po w=1 l=90
xfs_gb_sw    gb_sw  FS     VSS    VSS sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4  ad=2.32 as=3.48 pd=17.2 ps=25.7

* VCM, three times
xfs_cm_src   vfast  fgate  VDD    VDD sky130_fd_pr__pfet_01v8 w=48   l=1    nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xfs_cm_dio1  vfast  vfast  VSS    VSS sky130_fd_pr__nfet_01v8 w=3.2  l=1    nf=1  ad=0.93 as=0.93 pd=6.98 ps=6.98
xfs_cm_dio2  vfast  vfast  VSS    VSS sky130_fd_pr__nfet_01v8 w=3.2  l=1    nf=1  ad=0.93 as=0.93 pd=6.98 ps=6.98
xfs_cm_dio3  vfast  vfast  VSS    VSS sky130_fd_pr__nfet_01v8 w=3.2  l=1    nf=1  ad=0.93 as=0.93 pd=6.98 ps=6.98
xfs_cm_top1  vfast  cfast  VSS        sky130_fd_pr__res_high_po w=1 l=390
xfs_cm_top2  vfast  cfast  VSS        sky130_fd_pr__res_high_po w=1 l=390
xfs_cm_top3  vfast  cfast  VSS        sky130_fd_pr__res_high_po w=1 l=390
xfs_cm_bot1  cfast  VSS    VSS        sky130_fd_pr__res_high_po w=1 l=370
xfs_cm_bot2  cfast  VSS    VSS        sky130_fd_pr__res_high_po w=1 l=370
xfs_cm_bot3  cfast  VSS    VSS        sky130_fd_pr__res_high_po w=1 l=370
xfs_cm_sw    VCM    FS     cfast  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- decoupling ----
xdc_pg     pgate VDD    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdc_ng     ngate VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdc_nb1    NBIAS VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_nb2    NBIAS VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_pb1    PBIAS VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_pb2    PBIAS VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_gb1    GBIAS VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_gb2    GBIAS VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_cm1    VCM   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc_cm2    VCM   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
