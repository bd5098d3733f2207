noise of the kit's passives and transistors in .noise against their expected densities
.include @HEADER@

* each port is read through a zero-current test source, so inoise is the port's own noise current
* and the ac run gives its admittance

* rppd, rsil and rppd with cap_cmim across it
xrppd rppd 0 0 rppd w=1u l=36u b=0 m=1
irppd 0 rppd dc 0 ac 0
xrsil rsil 0 0 rsil w=0.5u l=1280u b=0 m=1
irsil 0 rsil dc 0 ac 0
xrcap rcap 0 0 rppd w=1u l=36u b=0 m=1
xcap rcap 0 cap_cmim w=22.4u l=22.4u
ircap 0 rcap dc 0 ac 0

* nmos and pmos in saturation, drains held by noiseless resistors
vnmos_gate nmos_gate 0 dc 0.55 ac 0
vnmos_supply nmos_supply 0 1.2
rnmos nmos_supply nmos 2k noisy=0
xnmos nmos nmos_gate 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
inmos 0 nmos dc 0 ac 0
vpmos_gate pmos_gate 0 dc 0.6 ac 0
vpmos_supply pmos_supply 0 1.2
rpmos pmos 0 2k noisy=0
xpmos pmos pmos_gate pmos_supply pmos_supply sg13_lv_pmos w=20u l=1u ng=4 m=1
ipmos 0 pmos dc 0 ac 0

* window switch of corr_intg, fully on with no drain-source voltage
vswitch_gate switch_gate 0 1.2
vswitch_level switch_level 0 0.35
xswitch switch switch_gate switch_level 0 sg13_lv_nmos w=36u l=0.13u ng=6 m=1
iswitch 0 switch dc 0 ac 0

btemp temp_c 0 v = temper

.control
set num_threads=1
op
let temp = v(temp_c)
echo "kit_temp_c = $&temp"
let nmos_vds = v(nmos)
let pmos_vsd = 1.2 - v(pmos)
echo "kit_nmos_vds = $&nmos_vds"
echo "kit_pmos_vsd = $&pmos_vsd"
destroy all
@CONTROL@
.endc
.end
