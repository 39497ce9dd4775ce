* ============================================================================
* wakefront.spice -- front end top, instances only
* ============================================================================

.subckt wakefront RFP RFN CLKP CLKN IP IN QP QN TRIM0 TRIM1 TRIM2 PD VDD VSS

* ---------------------------------------------------------------- power-down and fast-settle window
Xwt    PD fclk pdi pdb fs fsb VDD VSS wake_timer

* ---------------------------------------------------------------- clock and mixer, the core behind its supply switch
Xclk   CLKP CLKN ck ckb w0 w1 w2 w3 w4 w5 w6 w7 fclk pdi pdb VDD VSS clkgen
Xhdr   pdi VDD vdd_core VSS pd_header
Xmix   ck ckb w0 w1 w2 w3 w4 w5 w6 w7 RFP RFN
+      bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_core VSS mixer_core

* ---------------------------------------------------------------- baseband amplifiers, Dk = BBk - BB(k+4)
Xbb0   bb0 bb4 d0p d0n TRIM0 TRIM1 TRIM2 vcm nbias pdi pdb fs fsb VDD VSS bblna
Xbb1   bb1 bb5 d1p d1n TRIM0 TRIM1 TRIM2 vcm nbias pdi pdb fs fsb VDD VSS bblna
Xbb2   bb2 bb6 d2p d2n TRIM0 TRIM1 TRIM2 vcm nbias pdi pdb fs fsb VDD VSS bblna
Xbb3   bb3 bb7 d3p d3n TRIM0 TRIM1 TRIM2 vcm nbias pdi pdb fs fsb VDD VSS bblna

* ---------------------------------------------------------------- recombination, I = D0 - 0.707 D1 + 0.707 D3
Xgi0   d0p d0n IP IN pbias gbias pdi pdb fs fsb VDD VSS gm_w100
Xgi1   d1n d1p IP IN pbias gbias pdi pdb fs fsb VDD VSS gm_w071
Xgi3   d3p d3n IP IN pbias gbias pdi pdb fs fsb VDD VSS gm_w071

* ---------------------------------------------------------------- recombination, Q = D2 - 0.707 D1 - 0.707 D3
Xgq2   d2p d2n QP QN pbias gbias pdi pdb fs fsb VDD VSS gm_w100
Xgq1   d1n d1p QP QN pbias gbias pdi pdb fs fsb VDD VSS gm_w071
Xgq3   d3n d3p QP QN pbias gbias pdi pdb fs fsb VDD VSS gm_w071

* ---------------------------------------------------------------- load and bias
Xload  IP IN QP QN VDD VSS iq_load
Xbias  pbias gbias nbias vcm pdi pdb fs fsb VDD VSS bias

.ends wakefront
