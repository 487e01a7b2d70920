* Converter test: kit-style cell headers, one continued

.subckt test_inv A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nfet w=1u l=0.15u
.ends

.subckt test_iso A SLEEP VGND VNB VPB VPWR
+ X
.ends
