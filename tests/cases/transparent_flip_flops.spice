* stand-ins for the two flip-flops that pass D to Q 100 ps later whatever CK does
.subckt transparent D CK Q VDD VSS
ed in VSS D VSS 2
rd in line 50
td line VSS out VSS z0=50 td=100p
rend out VSS 50
rq out Q 10
.ends transparent

* each with the internal nodes that the benches' .ic names, tied to VSS through 1 G
.subckt senslice_csff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS transparent
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rckb ckb VSS 1g
rcs cs VSS 1g
rcsb csb VSS 1g
.ends senslice_csff_1

.subckt senslice_tgff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS transparent
rdn dn VSS 1g
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rsn sn VSS 1g
rckn ckn VSS 1g
rcki cki VSS 1g
.ends senslice_tgff_1
