* =============================================================================
* varbias_gates.sp   Varactor gate nodes and VTUNE as the block's load
* =============================================================================

* 700 Ohm feed a side and 13 MIM units of 30 um (24.4 pF) to AC ground.
* VTUNE reaches each node through 3 of the 13 units (5.6 pF), a little over
* the varactors' own 3.7 pF of gate area, so that a 0.1 V step kicks some
* 1.1 pC into the pair.
Xfeedp  gatep vvar  0 sky130_fd_pr__res_high_po w=2.85 l=4.9
Xfeedn  gaten vvar  0 sky130_fd_pr__res_high_po w=2.85 l=4.9
Xcpa    gatep vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpb    gatep vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpc    gatep vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpd    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpe    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpf    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpg    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcph    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpi    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpj    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpk    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpl    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcpm    gatep 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcna    gaten vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnb    gaten vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnc    gaten vtune sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnd    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcne    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnf    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcng    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnh    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcni    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnj    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnk    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnl    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcnm    gaten 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* loop filter output; the decks add Vtune at vtx
Rtune   vtx   vtune 1k
