* An extracted core's RF, split into three segments of the kit's fixed-width cell
.subckt renlo_core VIN VSS REF FB VSNS VG NB BL V1 CQ
X1 xcomp_gr net_a VSS sky130_fd_pr__res_high_po_0p35 l=100
X2 net_b net_a VSS sky130_fd_pr__res_high_po_0p35 l=100
X3 net_b xcomp_gf VSS sky130_fd_pr__res_high_po_0p35 l=100
.ends
