* stand-ins for the two flip-flops in the bench power, made of ideal elements: VDD is a
* resistor to VSS, Q is held at VSS, and CK draws through a capacitor and a resistor to VSS
.subckt clock_load D CK Q VDD VSS cap=10f res=1meg echo=1f supply=1meg
cck CK VSS {cap}
rck CK VSS {res}
rsupply VDD VSS {supply}
rq Q VSS 1k

* a capacitor from CK to a copy of CK 1 ns late, so that CK gives back in the high phase
* what it took at the rising edge, and takes it again in the low phase
ecopy copy VSS CK VSS 2
rcopy copy line 50
tcopy line VSS late VSS z0=50 td=1n
rlate late VSS 50
cecho CK late {echo}
.ends clock_load

* each with the internal nodes that the bench's .ic names, tied to VSS through 1 G
.subckt senslice_csff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS clock_load cap={csff_cap} res={csff_res} echo={csff_echo} supply={csff_supply}
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rckb ckb VSS 1g
rcs cs VSS 1g
rcsb csb VSS 1g
.ends senslice_csff_1

.subckt senslice_tgff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS clock_load cap={tgff_cap} res={tgff_res} echo={tgff_echo} supply={tgff_supply}
rdn dn VSS 1g
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rsn sn VSS 1g
rckn ckn VSS 1g
rcki cki VSS 1g
.ends senslice_tgff_1
