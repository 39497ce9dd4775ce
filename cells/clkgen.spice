* ==========================================================================
* clkgen.spice -- 4fs clock buffers, divide-by-four ring, window decode
* ==========================================================================

.subckt clkgen CLKP CLKN CK CKB W0 W1 W2 W3 W4 W5 W6 W7 FCLK PD PDB VDD VSS

* ---- input buffers ----
* Two identical four-stage chains, CLKP to CK and CLKN to CKB
* stage 1: light load on the 50 ohm source. In power-down both stacks
* open and the keepers park the chains at opposite levels, so that the
* cross pairs agree. Each chain carries the other's keeper as a dummy.
XMPP1E    clkp1_p    PD         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 nf=1  ad=0.928  as=0.928  pd=6.98   ps=6.98
XMPP1     clkp1      CLKP       clkp1_p    VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 nf=1  ad=0.464  as=0.464  pd=3.78   ps=3.78
XMNP1     clkp1      CLKP       clkp1_n    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNP1E    clkp1_n    PDB        VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPP1K    clkp1      PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ clkp1 high in power-down
XMNP1K    clkp1      VSS        VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ dummy
XMPN1E    clkn1_p    PD         VDD        VDD  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 nf=1  ad=0.928  as=0.928  pd=6.98   ps=6.98
XMPN1     clkn1      CLKN       clkn1_p    VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 nf=1  ad=0.464  as=0.464  pd=3.78   ps=3.78
XMNN1     clkn1      CLKN       clkn1_n    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNN1E    clkn1_n    PDB        VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPN1K    clkn1      VDD        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ dummy
XMNN1K    clkn1      PD         VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ clkn1 low in power-down
* stage 2: drives stage 3 and a cross pair
XMPP2     clkp2      clkp1      VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNP2     clkp2      clkp1      VSS        VSS  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98
XMPN2     clkn2      clkn1      VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMNN2     clkn2      clkn1      VSS        VSS  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98
* stage 3: drives the final stage and two TSPC clocks
XMPP3     clkp3      clkp2      VDD        VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMNP3     clkp3      clkp2      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XMPN3     clkn3      clkn2      VDD        VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMNN3     clkn3      clkn2      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
* stage 4: CK line, shapers and wire; N width trims duty
XMPP4     CK         clkp3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=14   l=0.15 nf=2  ad=2.03   as=4.06   pd=14.58  ps=29.16
XMNP4     CK         clkp3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=6.4  l=0.15 nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
XMPN4     CKB        clkn3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=14   l=0.15 nf=2  ad=2.03   as=4.06   pd=14.58  ps=29.16
XMNN4     CKB        clkn3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=6.4  l=0.15 nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38

* ---- CK/CKB alignment ----
* Weak cross-coupled pairs at stages 2 and 3 pull the chains into step
* stage 2 pair: about a third of the stage it loads
XMPX2A    clkn2      clkp2      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNX2A    clkn2      clkp2      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPX2B    clkp2      clkn2      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNX2B    clkp2      clkn2      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* stage 3 pair: about a third of the stage it loads
XMPX3A    clkn3      clkp3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 nf=1  ad=0.464  as=0.464  pd=3.78   ps=3.78
XMNX3A    clkn3      clkp3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18
XMPX3B    clkp3      clkn3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 nf=1  ad=0.464  as=0.464  pd=3.78   ps=3.78
XMNX3B    clkp3      clkn3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18

* ---- divide-by-four Johnson ring ----
* The ring runs on clkn3, in phase with CK but one stage ahead, so that
* the windows open early enough at ss. Its four states are all legal,
* so it needs no reset and counts from any operating point. In
* power-down clkn3 is low and clkp3 high, and the keepers below hold
* the nodes that the stopped clocks leave floating.
* ring1: samples ring2_qb on clkn3, drives ring1_qb inverted
* stage 1 series PMOS charges x within half a period at ss
XMP1ring1 ring1_s1   ring2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2ring1 ring1_x    clkn3      ring1_s1   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN1ring1 ring1_x    ring2_qb   VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
* stage 2 discharges y quickly to keep the qb glitch small
XMP3ring1 ring1_y    clkn3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMN2ring1 ring1_y    ring1_x    ring1_s2   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN3ring1 ring1_s2   clkn3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* stage 3 drives two decode gates, an inverter and a D input
XMP4ring1 ring1_qb   ring1_y    VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN4ring1 ring1_qb   clkn3      ring1_s3   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN5ring1 ring1_s3   ring1_y    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* ring2: samples ring1_q on clkn3, drives ring2_qb inverted
XMP1ring2 ring2_s1   ring1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2ring2 ring2_x    clkn3      ring2_s1   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN1ring2 ring2_x    ring1_q    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP3ring2 ring2_y    clkn3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMN2ring2 ring2_y    ring2_x    ring2_s2   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN3ring2 ring2_s2   clkn3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP4ring2 ring2_qb   ring2_y    VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN4ring2 ring2_qb   clkn3      ring2_s3   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN5ring2 ring2_s3   ring2_y    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* power-down keepers, both qb high
XMPK1     ring1_qb   PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPK2     ring2_qb   PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* output inverters
XMPQ1     ring1_q    ring1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNQ1     ring1_q    ring1_qb   VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 nf=1  ad=0.217  as=0.217  pd=2.08   ps=2.08
XMPQ2     ring2_q    ring2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNQ2     ring2_q    ring2_qb   VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 nf=1  ad=0.217  as=0.217  pd=2.08   ps=2.08

* ---- fs count for the wake timer ----
* ring2_q loads only two decode gates, so FCLK adds nothing to the ring's
* own loop. FCLK is high in power-down.
XMPF      FCLK       ring2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNF      FCLK       ring2_q    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---- retiming on the opposite edge ----
* The retiming flops sample the raw ring outputs on clkp3, half a period
* later. Taking qb rather than q keeps the slow rise of qb and the extra
* inverter off this half-period path.
* late1: samples ring1_qb on clkp3, drives late1_q inverted
XMP1late1 late1_s1   ring1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2late1 late1_x    clkp3      late1_s1   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN1late1 late1_x    ring1_qb   VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP3late1 late1_y    clkp3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMN2late1 late1_y    late1_x    late1_s2   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN3late1 late1_s2   clkp3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP4late1 late1_q    late1_y    VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN4late1 late1_q    clkp3      late1_s3   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN5late1 late1_s3   late1_y    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* late2: samples ring2_qb on clkp3, drives late2_q inverted
XMP1late2 late2_s1   ring2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2late2 late2_x    clkp3      late2_s1   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN1late2 late2_x    ring2_qb   VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP3late2 late2_y    clkp3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMN2late2 late2_y    late2_x    late2_s2   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN3late2 late2_s2   clkp3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP4late2 late2_q    late2_y    VDD        VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN4late2 late2_q    clkp3      late2_s3   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMN5late2 late2_s3   late2_y    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* power-down keepers, y high so that both flops hold a low q
XMPK3     late1_y    PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPK4     late2_y    PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* output inverters
XMPQ3     late1_qb   late1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNQ3     late1_qb   late1_q    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 nf=1  ad=0.217  as=0.217  pd=2.08   ps=2.08
XMPQ4     late2_qb   late2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNQ4     late2_qb   late2_q    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 nf=1  ad=0.217  as=0.217  pd=2.08   ps=2.08

* ---- window enables ----
* The windows stay shut in power-down and for a few cycles after it,
* while the clock restarts, possibly from a runt edge. The enables open
* them on the same edges that move the ring and the retiming flops, so
* that the first pulse is whole and in order.
* sync: samples PDB on FCLK, which cannot be ahead of the restarted clock
XMP1sync  sync_s1    PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP2sync  sync_x     FCLK       sync_s1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN1sync  sync_x     PDB        VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP3sync  sync_y     FCLK       VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN2sync  sync_y     sync_x     sync_s2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN3sync  sync_s2    FCLK       VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP4sync  sync_qb    sync_y     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN4sync  sync_qb    FCLK       sync_s3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN5sync  sync_s3    sync_y     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPKsync  sync_x     PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* odd: samples sync on clkn3 and opens the odd windows
XMPQS     sync_q     sync_qb    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNQS     sync_q     sync_qb    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP1odd   odd_s1     sync_q     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP2odd   odd_x      clkn3      odd_s1     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN1odd   odd_x      sync_q     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP3odd   odd_y      clkn3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN2odd   odd_y      odd_x      odd_s2     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN3odd   odd_s2     clkn3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP4odd   odd_qb     odd_y      VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN4odd   odd_qb     clkn3      odd_s3     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN5odd   odd_s3     odd_y      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPKodd   odd_qb     PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPQO     odd_en     odd_qb     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNQO     odd_en     odd_qb     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* even: samples the odd enable on clkp3 and opens the even windows
XMP1even  even_s1    odd_en     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP2even  even_x     clkp3      even_s1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN1even  even_x     odd_en     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP3even  even_y     clkp3      VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN2even  even_y     even_x     even_s2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMN3even  even_s2    clkp3      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP4even  even_qb    even_y     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN4even  even_qb    clkp3      even_s3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN5even  even_s3    even_y     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPKeven  even_x     PDB        VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPQE     even_en    even_qb    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNQE     even_en    even_qb    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---- window decode ----
* Odd windows decode the ring, even windows the retimed copy. The ring
* steps 00, 10, 11, 01, so phase k+1 always follows phase k.
* NAND3 with the enable at the foot; the inverter drives the W line and
* one shaper. Its PMOS is off through power-down, and at L = 0.18 it
* leaks 20 times less than at 0.15 at ff and 85 C.
XMPA0     win0_n     late1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB0     win0_n     late2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE0     win0_n     even_en    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA0     win0_n     late1_qb   win0_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB0     win0_s     late2_q    win0_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE0     win0_e     even_en    VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW0     W0         win0_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW0     W0         win0_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W1: sizes as W0
XMPA1     win1_n     ring1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB1     win1_n     ring2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE1     win1_n     odd_en     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA1     win1_n     ring1_qb   win1_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB1     win1_s     ring2_qb   win1_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE1     win1_e     odd_en     VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW1     W1         win1_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW1     W1         win1_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W2: sizes as W0
XMPA2     win2_n     late1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB2     win2_n     late2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE2     win2_n     even_en    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA2     win2_n     late1_qb   win2_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB2     win2_s     late2_qb   win2_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE2     win2_e     even_en    VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW2     W2         win2_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW2     W2         win2_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W3: sizes as W0
XMPA3     win3_n     ring1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB3     win3_n     ring2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE3     win3_n     odd_en     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA3     win3_n     ring1_q    win3_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB3     win3_s     ring2_qb   win3_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE3     win3_e     odd_en     VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW3     W3         win3_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW3     W3         win3_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W4: sizes as W0
XMPA4     win4_n     late1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB4     win4_n     late2_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE4     win4_n     even_en    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA4     win4_n     late1_q    win4_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB4     win4_s     late2_qb   win4_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE4     win4_e     even_en    VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW4     W4         win4_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW4     W4         win4_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W5: sizes as W0
XMPA5     win5_n     ring1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB5     win5_n     ring2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE5     win5_n     odd_en     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA5     win5_n     ring1_q    win5_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB5     win5_s     ring2_q    win5_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE5     win5_e     odd_en     VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW5     W5         win5_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW5     W5         win5_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W6: sizes as W0
XMPA6     win6_n     late1_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB6     win6_n     late2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE6     win6_n     even_en    VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA6     win6_n     late1_q    win6_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB6     win6_s     late2_q    win6_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE6     win6_e     even_en    VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW6     W6         win6_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW6     W6         win6_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* W7: sizes as W0
XMPA7     win7_n     ring1_qb   VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPB7     win7_n     ring2_q    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPE7     win7_n     odd_en     VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNA7     win7_n     ring1_qb   win7_s     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNB7     win7_s     ring2_q    win7_e     VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNE7     win7_e     odd_en     VSS        VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMPW7     W7         win7_n     VDD        VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNW7     W7         win7_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- wire loads ----
Cw_ck     CK         VSS        20f  $ route to the slice row
Cw_ckb    CKB        VSS        20f  $ route to the slice row
Cw_w0     W0         VSS        20f  $ route to its slice
Cw_w1     W1         VSS        20f  $ route to its slice
Cw_w2     W2         VSS        20f  $ route to its slice
Cw_w3     W3         VSS        20f  $ route to its slice
Cw_w4     W4         VSS        20f  $ route to its slice
Cw_w5     W5         VSS        20f  $ route to its slice
Cw_w6     W6         VSS        20f  $ route to its slice
Cw_w7     W7         VSS        20f  $ route to its slice

.ends clkgen
