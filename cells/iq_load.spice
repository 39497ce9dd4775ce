* ==========================================================================
* iq_load.spice -- resistive loads of the I and Q summing nodes
* ==========================================================================

.subckt iq_load IP IN QP QN VDD VSS

* ---- loads ----
* 7.2 kohm to VSS sets gain 0.68 for weight 1 and a 0.27 V output CM
* at tt, 0.20 V at ss_n40C_1v62
xrl_ip   IP  VSS VSS sky130_fd_pr__res_high_po w=1 l=20.9
xrl_in   IN  VSS VSS sky130_fd_pr__res_high_po w=1 l=20.9
xrl_qp   QP  VSS VSS sky130_fd_pr__res_high_po w=1 l=20.9
xrl_qn   QN  VSS VSS sky130_fd_pr__res_high_po w=1 l=20.9

* ---- wire loads ----
* three cell drains and the route to the output pin on each node
cw_ip    IP  VSS 30f
cw_in    IN  VSS 30f
cw_qp    QP  VSS 30f
cw_qn    QN  VSS 30f

.ends iq_load
