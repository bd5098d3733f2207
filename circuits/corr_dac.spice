.subckt corr_dac vdd vss ib t5 t4 t3 t2 t1 t0 half outp outn

* reference diode
* the unit current is ib divided by this device's width in units of 2u, so change w here to rescale the dac
XMD ib ib vdd vdd sg13_lv_pmos w=20u l=3u ng=10 m=1 ; 10 units, u = 20 ua / 10 = 2 ua

* code complements
XMI5N t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static gates only
XMI5P t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI4N t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI4P t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI3N t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI3P t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI2N t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI2P t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI1N t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI1P t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI0N t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI0P t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMIHN halfb half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIHP halfb half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* binary sources
* bit k is one device of 2^k unit widths, never m copies. the kit adds its 4 nm width sigma once per
* instance, so m copies would add about 0.07 lsb of mid-scale sigma.
XMS5 s5 ib vdd vdd sg13_lv_pmos w=64u l=3u ng=32 m=1
XMS4 s4 ib vdd vdd sg13_lv_pmos w=32u l=3u ng=16 m=1
XMS3 s3 ib vdd vdd sg13_lv_pmos w=16u l=3u ng=8 m=1
XMS2 s2 ib vdd vdd sg13_lv_pmos w=8u l=3u ng=4 m=1
XMS1 s1 ib vdd vdd sg13_lv_pmos w=4u l=3u ng=2 m=1
XMS0 s0 ib vdd vdd sg13_lv_pmos w=2u l=3u ng=1 m=1 ; 6 um2 a unit, mid-scale sigma about 0.05 lsb
XMSH sh ib vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=1 ; half unit by length, width effects kept equal

* steering pairs
* switch width follows the bit so every source sees the same drain voltage
XMP5 outp t5b s5 vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN5 outn t5 s5 vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMP4 outp t4b s4 vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMN4 outn t4 s4 vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMP3 outp t3b s3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN3 outn t3 s3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMP2 outp t2b s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 outn t2 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP1 outp t1b s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 outn t1 s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP0 outp t0b s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; short for high vt, saturated to 0.45 v at slow_cold
XMN0 outn t0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPH outp half sh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNH outn halfb sh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
