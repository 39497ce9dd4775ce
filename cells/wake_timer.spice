* ==========================================================================
* wake_timer.spice -- power-down buffers and fast-settle window
* ==========================================================================

.subckt wake_timer PD FCLK PDI PDB FS FSB VDD VSS

* ---- PD buffers ----
* Each output drives about 2 pF of switch gates across the macro. pd_i
* is the timer's own copy of PD and holds the counter reset.
XMP1   pd_n     PD       VDD      VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.18 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN1   pd_n     PD       VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP2   pd_i     pd_n     VDD      VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN2   pd_i     pd_n     VSS      VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP3   PDB      pd_i     VDD      VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.18 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMN3   PDB      pd_i     VSS      VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMP4   pdb_i    pd_i     VDD      VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN4   pdb_i    pd_i     VSS      VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP5   PDI      pdb_i    VDD      VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.18 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMN5   PDI      pdb_i    VSS      VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* ---- count clock ----
* FCLK is parked high through power-down and first falls two 4fs
* cycles after PD does, long after the reset has let go, so the
* enable needs no flop of its own and the first falling edge counts.
* The last stage's qb stops the clock once the window is over.
XMP6   fclk_n   FCLK     VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP7   fclk_n   last_qb  VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN6   fclk_n   FCLK     nand_s   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN7   nand_s   last_qb  VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP8   count_n  fclk_n   VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP9   count_n  pdb_i    VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP10  count_n  last_qb  VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN8   count_n  fclk_n   gate_s1  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN9   gate_s1  pdb_i    gate_s2  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN10  gate_s2  last_qb  VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP11  count    count_n  VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN11  count    count_n  VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---- ripple counter ----
* Every stage is cleared in power-down. Stage 1 is clocked from q0, not
* qb0, so the count starts at 1 and stage k rises after 2^k - 1 edges.
* With the restart of FCLK after PD falls and the ripple, that makes a
* window of 2^k fs cycles.
X0     count   qb0     q0      qb0     pd_i    pdb_i   VDD VSS  wake_flop
X1     q0      qb1     q1      qb1     pd_i    pdb_i   VDD VSS  wake_flop
X2     qb1     qb2     q2      qb2     pd_i    pdb_i   VDD VSS  wake_flop
X3     qb2     qb3     q3      qb3     pd_i    pdb_i   VDD VSS  wake_flop
X4     qb3     qb4     q4      qb4     pd_i    pdb_i   VDD VSS  wake_flop
X5     qb4     qb5     q5      qb5     pd_i    pdb_i   VDD VSS  wake_flop
X6     qb5     qb6     q6      qb6     pd_i    pdb_i   VDD VSS  wake_flop
X7     qb6     qb7     q7      qb7     pd_i    pdb_i   VDD VSS  wake_flop
X8     qb7     qb8     q8      qb8     pd_i    pdb_i   VDD VSS  wake_flop
* N = 512: the window ends when stage 9 rises. Add or remove a stage
* here and move last to its q for 1024 or 256.
X9     qb8     last_qb last     last_qb pd_i    pdb_i   VDD VSS  wake_flop

* ---- fast-settle outputs ----
* FS is high until the last stage rises, and in power-down. FS three
* inversions from last, FSB four.
XMP12  fs_n     last     VDD      VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.18 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN12  fs_n     last     VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP13  fs_i     fs_n     VDD      VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN13  fs_i     fs_n     VSS      VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP14  FS       fs_i     VDD      VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.18 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMN14  FS       fs_i     VSS      VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMP15  fsb_i    fs_i     VDD      VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.18 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN15  fsb_i    fs_i     VSS      VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP16  FSB      fsb_i    VDD      VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.18 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMN16  FSB      fsb_i    VSS      VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

.ends wake_timer

.subckt wake_flop CLK D Q QB R RB VDD VSS

* Static master-slave flop on the rising edge, cleared while R is high
* and RB low. It keeps its state with the clock stopped, for the whole
* time the front end is on. The master is forced high and the slave
* low, so that the cleared state holds at either clock level.
* clock phases, both sharpened here, so that the latches never open
* together. Each keeper lets go on the raw CLK, ahead of its gate, and
* is long and weak, so that a new value never has to fight it.
XMPC   clk_n    CLK      VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNC   clk_n    CLK      VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPD   clk_p    clk_n    VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMND   clk_p    clk_n    VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* master, open while CLK is low, m_n = NAND(m, RB)
XMPT1  m        clk_p    D        VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNT1  m        clk_n    D        VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPF1  m_p      m_n      VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPG1  m        clk_n    m_p      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNG1  m        CLK      m_s      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNF1  m_s      m_n      VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPM1  m_n      m        VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPR1  m_n      RB       VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNM1  m_n      m        m_r      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNR1  m_r      RB       VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
* slave, open while CLK is high, Q = NOR(s, R)
XMPT2  s        clk_n    m_n      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNT2  s        clk_p    m_n      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPF2  s_p      Q        VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPG2  s        CLK      s_p      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNG2  s        clk_n    s_s      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNF2  s_s      Q        VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPR2  q_r      R        VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMPS2  Q        s        q_r      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNS2  Q        s        VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMNR2  Q        R        VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* output
XMPQ   QB       Q        VDD      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMNQ   QB       Q        VSS      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends wake_flop
