** lef_probe: two inverters in series, ports for the LEF writer test
.subckt lef_probe X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
XMN0 DYN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 DYN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 X DYN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 X DYN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
.end
