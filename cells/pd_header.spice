* ==========================================================================
* pd_header.spice -- mixer core supply switch for power-down
* ==========================================================================

.subckt pd_header PDI VDD VDDC VSS

* The core's final drivers hold 160 um of L = 0.15 PMOS off in power-down,
* which leaks about 8 uA at ff, 85 C and 1.98 V, so the core runs from
* VDDC behind this switch.

* ---- gate drive ----
* long PMOS, so the buffer itself leaks little in power-down
XMP1  hdr_n   PDI     VDD  VDD sky130_fd_pr__pfet_01v8 w=2  l=0.25 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN1  hdr_n   PDI     VSS  VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP2  hdr_g   hdr_n   VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2  ad=2.32  as=4.64  pd=16.6  ps=33.2
XMN2  hdr_g   hdr_n   VSS  VSS sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2

* ---- switch ----
* 2000 um at L = 0.25: about 0.3 ohm on, a few mV at the core's 1.1 mA,
* and 5 pA/um off at ff, 85 C
XMH   VDDC    hdr_g   VDD  VDD sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=100 ad=296 as=296 pd=2070 ps=2070

* ---- decoupling ----
* 18 pF holds the drivers' edge charge, so the switch carries only the
* mean current
XCD0  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD1  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD2  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD3  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD4  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD5  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD6  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD7  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD8  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCD9  VDDC    VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

.ends pd_header
