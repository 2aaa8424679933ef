* stand-ins for the two flip-flops, made of ideal elements, for testing the benches' pass rules
.subckt ideal_flip_flop D CK Q VDD VSS rise=500p fall=500p high=1 low=0
* thresholds at 35, 50 and 65 % of VDD
rupper VDD p65 35k
rtop p65 p50 15k
rbottom p50 p35 15k
rlower p35 VSS 35k
.model fast sw vt=0 ron=200 roff=1e12
.model slow sw vt=0 ron=1k roff=1e12

* D squared up, so that a chain restores its levels
sup VDD dr D p50 fast
sdown dr VSS p50 D fast

* master follows D while CK is below 35 %, slave takes it above 65 %
smaster dr master p35 CK fast
cmaster master VSS 10f
ebuffer held VSS master VSS 1
sslave held slave CK p65 slow
cslave slave VSS 10f

* set when the slave first takes a 1
sonce VDD once slave p50 slow
conce once VSS 100f
ronce once VSS 1g

* The expressions read their nodes against ground, which is VSS in every bench, because
* against VSS the chain runs a quarter slower.
* Q's edge follows CK from 40 to 60 % of VDD, so that Q crosses 50 % td after CK does,
* whatever the time step. A switch alone acts at the first time point past its threshold.
bblend x VSS v = 2 * (v(slave) + (v(held) - v(slave)) * min(max(5 * v(CK) / v(VDD) - 2, 0), 1))

* clock-to-Q of a rising and of a falling Q, lines matched at both ends
rrise x riseline 50
trise riseline VSS riseout VSS z0=50 td={rise}
rriseend riseout VSS 50
rfall x fallline 50
tfall fallline VSS fallout VSS z0=50 td={fall}
rfallend fallout VSS 50
bpick later VSS v = (({rise} >= {fall}) ? min(v(riseout), v(fallout)) : max(v(riseout), v(fallout)))

* Q's levels as fractions of VDD, each half of the swing scaled about 50 % so that the
* crossing stays put. The low level holds only from the first 1 on, so Q starts at VSS.
bq qi VSS v = (v(later) > v(VDD) / 2)
+ ? v(VDD) / 2 + (v(later) - v(VDD) / 2) * (2 * {high} - 1)
+ : v(later) * (1 - 2 * {low} * v(once) / v(VDD)) + {low} * v(once)
rq qi Q 10
.ends ideal_flip_flop

* each with the internal nodes that the benches' .ic names, tied to VSS through 1 G
.subckt senslice_csff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS ideal_flip_flop rise={csff_delay_rise} fall={csff_delay_fall} high={csff_high} low={csff_low}
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rckb ckb VSS 1g
rcs cs VSS 1g
rcsb csb VSS 1g
.ends senslice_csff_1

.subckt senslice_tgff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS ideal_flip_flop rise={tgff_delay_rise} fall={tgff_delay_fall} high={tgff_high} low={tgff_low}
rdn dn VSS 1g
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rsn sn VSS 1g
rckn ckn VSS 1g
rcki cki VSS 1g
.ends senslice_tgff_1
