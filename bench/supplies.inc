* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
vrefp vrefp_s 0 0.95
rrefp vrefp_s vrefp 20
vrefn vrefn_s 0 0.15
rrefn vrefn_s vrefn 20
vcm vcm_s 0 0.55
rcm vcm_s vcm 20
vcmi vcmi_s 0 0.35
rcmi vcmi_s vcmi 20
