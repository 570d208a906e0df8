* ENABLE LEVEL SHIFTER
.subckt merrin_lvlup VDDA VDDD VSS A EN ENB
XMI1 ab A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI2 ab A VDDD VDDD sg13_hv_pmos w=2u l=0.4u
* Weak cross-coupled loads so the 1.08 V NMOS pull-downs win at ss_cold
XML1 nb na VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XML2 na nb VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XML3 nb A VSS VSS sg13_hv_nmos w=2u l=0.45u
XML4 na ab VSS VSS sg13_hv_nmos w=2u l=0.45u
XMB1 ENB na VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMB2 ENB na VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
XMB3 EN nb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMB4 EN nb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
.ends
