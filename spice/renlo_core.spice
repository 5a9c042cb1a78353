* Renlo compensation core, the drawn cell

.subckt renlo_core VIN VSS REF FB VSNS VG NB BL V1 CQ
xota VIN VSS REF FB V1 NB renlo_ota
xgain2 VIN VSS V1 VG NB PB renlo_gain2
xcomp VIN VSS VSNS V1 VG NB PB CQ BL renlo_comp
.ends
