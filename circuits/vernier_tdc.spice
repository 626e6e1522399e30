* Vernier TDC

* Inverter
.subckt tdc_inv in out vdd gnd wn=0.3u wp=0.45u l=0.13u
XMN out in gnd gnd sg13_lv_nmos w={wn} l={l}
XMP out in vdd vdd sg13_lv_pmos w={wp} l={l}
.ends

* Two-input NAND
.subckt tdc_nand2 a b y vdd gnd wn=0.6u wp=0.6u
XMN1 y a n1 gnd sg13_lv_nmos w={wn} l=0.13u
XMN2 n1 b gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Two-input NOR
.subckt tdc_nor2 a b y vdd gnd wn=0.3u wp=1.2u
XMN1 y a gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMN2 y b gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMP1 n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 y b n1 vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* AND-OR-invert, y = !(a1 & a2 | b)
.subckt tdc_aoi21 a1 a2 b y vdd gnd
XMN1 y a1 n1 gnd sg13_lv_nmos w=0.6u l=0.13u
XMN2 n1 a2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMN3 y b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMP1 n2 a1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMP2 n2 a2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMP3 y b n2 vdd sg13_lv_pmos w=1.0u l=0.13u
.ends

* AND-OR-invert, y = !(a1 & a2 | b | c)
.subckt tdc_aoi211 a1 a2 b c y vdd gnd
XMN1 y a1 n1 gnd sg13_lv_nmos w=0.4u l=0.13u
XMN2 n1 a2 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMN3 y b gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMN4 y c gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMP1 n2 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMP2 n2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMP3 n3 b n2 vdd sg13_lv_pmos w=1.2u l=0.13u
XMP4 y c n3 vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* Slow line node, two rails held complementary by a weak cross-coupled pair
.subckt tdc_slow_node ina inb outa outb vdd gnd
XMA1 outa ina gnd gnd sg13_lv_nmos w=1.5u l=0.13u  ; with the arbiter clock load, 6.5 ps slower than the fast node
XMA2 outa ina vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XMB1 outb inb gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMB2 outb inb vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XMC1 outb outa gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; coupling at 0.3 of the rail drive
XMC2 outb outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMC3 outa outb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMC4 outa outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XCA outa gnd cparasitic c=0.5f
XCB outb gnd cparasitic c=0.5f
.ends

* Fast line node
.subckt tdc_fast_node ina inb outa outb vdd gnd
XMA1 outa ina gnd gnd sg13_lv_nmos w=3.6u l=0.13u
XMA2 outa ina vdd vdd sg13_lv_pmos w=5.4u l=0.13u
XMB1 outb inb gnd gnd sg13_lv_nmos w=3.6u l=0.13u
XMB2 outb inb vdd vdd sg13_lv_pmos w=5.4u l=0.13u
XMC1 outb outa gnd gnd sg13_lv_nmos w=0.8u l=0.13u  ; stronger coupling, the rails settle within a few nodes
XMC2 outb outa vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMC3 outa outb gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMC4 outa outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCA outa gnd cparasitic c=0.5f
XCB outb gnd cparasitic c=0.5f
.ends

* Line entry node, strongly coupled so the rails leave it aligned
.subckt tdc_entry_node ina inb outa outb vdd gnd wn=1.4u wp=2.1u
XMA1 outa ina gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMA2 outa ina vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMB1 outb inb gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMB2 outb inb vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMC1 outb outa gnd gnd sg13_lv_nmos w={wn} l=0.13u  ; coupling as strong as the drive
XMC2 outb outa vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMC3 outa outb gnd gnd sg13_lv_nmos w={wn} l=0.13u
XMC4 outa outb vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Sense-amplifier arbiter, a high when the clock came before the data
.subckt tdc_arbiter clk dp dn a b vdd gnd
XMT t clk gnd gnd sg13_lv_nmos w=1.6u l=0.13u  ; also the slow line's extra load
XM1 x dp t gnd sg13_lv_nmos w=0.8u l=0.13u  ; 12 mV offset per device
XM2 y dn t gnd sg13_lv_nmos w=0.8u l=0.13u
XM3 a b x gnd sg13_lv_nmos w=0.5u l=0.13u
XM4 b a y gnd sg13_lv_nmos w=0.5u l=0.13u
XM5 a b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM6 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM7 a clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM8 b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* Output bit, written while done is high
.subckt tdc_store a b done q vdd gnd
XM1 q qb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XM2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; weaker than the write stack
XM3 qb q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XM4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM5 qb a na gnd sg13_lv_nmos w=0.6u l=0.13u  ; separate stacks, the idle arbiter holds both a and b high
XM6 na done gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XM7 q b nb gnd sg13_lv_nmos w=0.6u l=0.13u
XM8 nb done gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt vernier_tdc up down therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 sign done vdd gnd

* Latch up and down until the reset pulse
XLU1 upl rstb up upb vdd gnd tdc_aoi21
XLU2 upb upl vdd gnd tdc_inv wn=0.6u wp=0.9u
XLD1 downl rstb down downb vdd gnd tdc_aoi21
XLD2 downb downl vdd gnd tdc_inv wn=0.6u wp=0.9u

* Decide the sign
XMX1 upl mutex2 mutex1 vdd gnd tdc_nand2
XMX2 downl mutex1 mutex2 vdd gnd tdc_nand2

* Start on the first edge, stop on the second
XGS1 upb downb start_a vdd gnd tdc_nand2 wn=0.8u wp=1.2u
XGS2 upl downl start_b vdd gnd tdc_nor2 wn=0.6u wp=2.4u
XGF1 upl downl stop_a vdd gnd tdc_nand2 wn=1.2u wp=1.2u
XGF2 upb downb stop_b vdd gnd tdc_nor2 wn=0.6u wp=2.4u
XSP1 start_a start_b start_a1 start_b1 vdd gnd tdc_entry_node
XSP2 start_a1 start_b1 sa0 sb0 vdd gnd tdc_slow_node
XFP1 stop_a stop_b stop_a1 stop_b1 vdd gnd tdc_entry_node
XFP2 stop_a1 stop_b1 stop_a2 stop_b2 vdd gnd tdc_entry_node wn=1.8u wp=2.7u
XFP3 stop_a2 stop_b2 fa0 fb0 vdd gnd tdc_fast_node

* Delay lines
XS1 sa0 sb0 sa1 sb1 vdd gnd tdc_slow_node
XS2 sa1 sb1 sa2 sb2 vdd gnd tdc_slow_node
XS3 sa2 sb2 sa3 sb3 vdd gnd tdc_slow_node
XS4 sa3 sb3 sa4 sb4 vdd gnd tdc_slow_node
XS5 sa4 sb4 sa5 sb5 vdd gnd tdc_slow_node
XS6 sa5 sb5 sa6 sb6 vdd gnd tdc_slow_node
XS7 sa6 sb6 sa7 sb7 vdd gnd tdc_slow_node
XS8 sa7 sb7 sa8 sb8 vdd gnd tdc_slow_node
XS9 sa8 sb8 sa9 sb9 vdd gnd tdc_slow_node
XS10 sa9 sb9 sa10 sb10 vdd gnd tdc_slow_node
XS11 sa10 sb10 sa11 sb11 vdd gnd tdc_slow_node
XS12 sa11 sb11 sa12 sb12 vdd gnd tdc_slow_node
XS13 sa12 sb12 sa13 sb13 vdd gnd tdc_slow_node
XS14 sa13 sb13 sa14 sb14 vdd gnd tdc_slow_node
XS15 sa14 sb14 sa15 sb15 vdd gnd tdc_slow_node
XS16 sa15 sb15 sa16 sb16 vdd gnd tdc_slow_node
XS17 sa16 sb16 sa17 sb17 vdd gnd tdc_slow_node
XS18 sa17 sb17 sa18 sb18 vdd gnd tdc_slow_node
XS19 sa18 sb18 sa19 sb19 vdd gnd tdc_slow_node
XS20 sa19 sb19 sa20 sb20 vdd gnd tdc_slow_node
XS21 sa20 sb20 sa21 sb21 vdd gnd tdc_slow_node
XS22 sa21 sb21 sa22 sb22 vdd gnd tdc_slow_node
XS23 sa22 sb22 sa23 sb23 vdd gnd tdc_slow_node
XS24 sa23 sb23 sa24 sb24 vdd gnd tdc_slow_node
XS25 sa24 sb24 sa25 sb25 vdd gnd tdc_slow_node
XS26 sa25 sb25 sa26 sb26 vdd gnd tdc_slow_node
XS27 sa26 sb26 sa27 sb27 vdd gnd tdc_slow_node
XS28 sa27 sb27 sa28 sb28 vdd gnd tdc_slow_node
XS29 sa28 sb28 sa29 sb29 vdd gnd tdc_slow_node
XS30 sa29 sb29 sa30 sb30 vdd gnd tdc_slow_node
XS31 sa30 sb30 sa31 sb31 vdd gnd tdc_slow_node
XS32 sa31 sb31 sa32 sb32 vdd gnd tdc_slow_node
XS33 sa32 sb32 sa33 sb33 vdd gnd tdc_slow_node
XS34 sa33 sb33 sa34 sb34 vdd gnd tdc_slow_node
XS35 sa34 sb34 sa35 sb35 vdd gnd tdc_slow_node
XS36 sa35 sb35 sa36 sb36 vdd gnd tdc_slow_node
XS37 sa36 sb36 sa37 sb37 vdd gnd tdc_slow_node
XS38 sa37 sb37 sa38 sb38 vdd gnd tdc_slow_node
XS39 sa38 sb38 sa39 sb39 vdd gnd tdc_slow_node
XS40 sa39 sb39 sa40 sb40 vdd gnd tdc_slow_node
XS41 sa40 sb40 sa41 sb41 vdd gnd tdc_slow_node
XS42 sa41 sb41 sa42 sb42 vdd gnd tdc_slow_node
XS43 sa42 sb42 sa43 sb43 vdd gnd tdc_slow_node
XS44 sa43 sb43 sa44 sb44 vdd gnd tdc_slow_node
XS45 sa44 sb44 sa45 sb45 vdd gnd tdc_slow_node
XS46 sa45 sb45 sa46 sb46 vdd gnd tdc_slow_node
XS47 sa46 sb46 sa47 sb47 vdd gnd tdc_slow_node
XS48 sa47 sb47 sa48 sb48 vdd gnd tdc_slow_node
XS49 sa48 sb48 sa49 sb49 vdd gnd tdc_slow_node
XS50 sa49 sb49 sa50 sb50 vdd gnd tdc_slow_node
XS51 sa50 sb50 sa51 sb51 vdd gnd tdc_slow_node
XS52 sa51 sb51 sa52 sb52 vdd gnd tdc_slow_node
XS53 sa52 sb52 sa53 sb53 vdd gnd tdc_slow_node
XS54 sa53 sb53 sa54 sb54 vdd gnd tdc_slow_node
XS55 sa54 sb54 sa55 sb55 vdd gnd tdc_slow_node
XS56 sa55 sb55 sa56 sb56 vdd gnd tdc_slow_node
XS57 sa56 sb56 sa57 sb57 vdd gnd tdc_slow_node
XS58 sa57 sb57 sa58 sb58 vdd gnd tdc_slow_node
XS59 sa58 sb58 sa59 sb59 vdd gnd tdc_slow_node
XS60 sa59 sb59 sa60 sb60 vdd gnd tdc_slow_node
XS61 sa60 sb60 sa61 sb61 vdd gnd tdc_slow_node
XS62 sa61 sb61 sa62 sb62 vdd gnd tdc_slow_node
XS63 sa62 sb62 sa63 sb63 vdd gnd tdc_slow_node
XS64 sa63 sb63 sa64 sb64 vdd gnd tdc_slow_node
XF1 fa0 fb0 fa1 fb1 vdd gnd tdc_fast_node
XF2 fa1 fb1 fa2 fb2 vdd gnd tdc_fast_node
XF3 fa2 fb2 fa3 fb3 vdd gnd tdc_fast_node
XF4 fa3 fb3 fa4 fb4 vdd gnd tdc_fast_node
XF5 fa4 fb4 fa5 fb5 vdd gnd tdc_fast_node
XF6 fa5 fb5 fa6 fb6 vdd gnd tdc_fast_node
XF7 fa6 fb6 fa7 fb7 vdd gnd tdc_fast_node
XF8 fa7 fb7 fa8 fb8 vdd gnd tdc_fast_node
XF9 fa8 fb8 fa9 fb9 vdd gnd tdc_fast_node
XF10 fa9 fb9 fa10 fb10 vdd gnd tdc_fast_node
XF11 fa10 fb10 fa11 fb11 vdd gnd tdc_fast_node
XF12 fa11 fb11 fa12 fb12 vdd gnd tdc_fast_node
XF13 fa12 fb12 fa13 fb13 vdd gnd tdc_fast_node
XF14 fa13 fb13 fa14 fb14 vdd gnd tdc_fast_node
XF15 fa14 fb14 fa15 fb15 vdd gnd tdc_fast_node
XF16 fa15 fb15 fa16 fb16 vdd gnd tdc_fast_node
XF17 fa16 fb16 fa17 fb17 vdd gnd tdc_fast_node
XF18 fa17 fb17 fa18 fb18 vdd gnd tdc_fast_node
XF19 fa18 fb18 fa19 fb19 vdd gnd tdc_fast_node
XF20 fa19 fb19 fa20 fb20 vdd gnd tdc_fast_node
XF21 fa20 fb20 fa21 fb21 vdd gnd tdc_fast_node
XF22 fa21 fb21 fa22 fb22 vdd gnd tdc_fast_node
XF23 fa22 fb22 fa23 fb23 vdd gnd tdc_fast_node
XF24 fa23 fb23 fa24 fb24 vdd gnd tdc_fast_node
XF25 fa24 fb24 fa25 fb25 vdd gnd tdc_fast_node
XF26 fa25 fb25 fa26 fb26 vdd gnd tdc_fast_node
XF27 fa26 fb26 fa27 fb27 vdd gnd tdc_fast_node
XF28 fa27 fb27 fa28 fb28 vdd gnd tdc_fast_node
XF29 fa28 fb28 fa29 fb29 vdd gnd tdc_fast_node
XF30 fa29 fb29 fa30 fb30 vdd gnd tdc_fast_node
XF31 fa30 fb30 fa31 fb31 vdd gnd tdc_fast_node
XF32 fa31 fb31 fa32 fb32 vdd gnd tdc_fast_node
XF33 fa32 fb32 fa33 fb33 vdd gnd tdc_fast_node
XF34 fa33 fb33 fa34 fb34 vdd gnd tdc_fast_node
XF35 fa34 fb34 fa35 fb35 vdd gnd tdc_fast_node
XF36 fa35 fb35 fa36 fb36 vdd gnd tdc_fast_node
XF37 fa36 fb36 fa37 fb37 vdd gnd tdc_fast_node
XF38 fa37 fb37 fa38 fb38 vdd gnd tdc_fast_node
XF39 fa38 fb38 fa39 fb39 vdd gnd tdc_fast_node
XF40 fa39 fb39 fa40 fb40 vdd gnd tdc_fast_node
XF41 fa40 fb40 fa41 fb41 vdd gnd tdc_fast_node
XF42 fa41 fb41 fa42 fb42 vdd gnd tdc_fast_node
XF43 fa42 fb42 fa43 fb43 vdd gnd tdc_fast_node
XF44 fa43 fb43 fa44 fb44 vdd gnd tdc_fast_node
XF45 fa44 fb44 fa45 fb45 vdd gnd tdc_fast_node
XF46 fa45 fb45 fa46 fb46 vdd gnd tdc_fast_node
XF47 fa46 fb46 fa47 fb47 vdd gnd tdc_fast_node
XF48 fa47 fb47 fa48 fb48 vdd gnd tdc_fast_node
XF49 fa48 fb48 fa49 fb49 vdd gnd tdc_fast_node
XF50 fa49 fb49 fa50 fb50 vdd gnd tdc_fast_node
XF51 fa50 fb50 fa51 fb51 vdd gnd tdc_fast_node
XF52 fa51 fb51 fa52 fb52 vdd gnd tdc_fast_node
XF53 fa52 fb52 fa53 fb53 vdd gnd tdc_fast_node
XF54 fa53 fb53 fa54 fb54 vdd gnd tdc_fast_node
XF55 fa54 fb54 fa55 fb55 vdd gnd tdc_fast_node
XF56 fa55 fb55 fa56 fb56 vdd gnd tdc_fast_node
XF57 fa56 fb56 fa57 fb57 vdd gnd tdc_fast_node
XF58 fa57 fb57 fa58 fb58 vdd gnd tdc_fast_node
XF59 fa58 fb58 fa59 fb59 vdd gnd tdc_fast_node
XF60 fa59 fb59 fa60 fb60 vdd gnd tdc_fast_node
XF61 fa60 fb60 fa61 fb61 vdd gnd tdc_fast_node
XF62 fa61 fb61 fa62 fb62 vdd gnd tdc_fast_node
XF63 fa62 fb62 fa63 fb63 vdd gnd tdc_fast_node
XF64 fa63 fb63 fa64 fb64 vdd gnd tdc_fast_node

* Arbiters, clocked by whichever start rail rises at the node
XA0 sa0 fa0 fb0 ra0 rb0 vdd gnd tdc_arbiter
XA1 sb1 fb1 fa1 ra1 rb1 vdd gnd tdc_arbiter
XA2 sa2 fa2 fb2 ra2 rb2 vdd gnd tdc_arbiter
XA3 sb3 fb3 fa3 ra3 rb3 vdd gnd tdc_arbiter
XA4 sa4 fa4 fb4 ra4 rb4 vdd gnd tdc_arbiter
XA5 sb5 fb5 fa5 ra5 rb5 vdd gnd tdc_arbiter
XA6 sa6 fa6 fb6 ra6 rb6 vdd gnd tdc_arbiter
XA7 sb7 fb7 fa7 ra7 rb7 vdd gnd tdc_arbiter
XA8 sa8 fa8 fb8 ra8 rb8 vdd gnd tdc_arbiter
XA9 sb9 fb9 fa9 ra9 rb9 vdd gnd tdc_arbiter
XA10 sa10 fa10 fb10 ra10 rb10 vdd gnd tdc_arbiter
XA11 sb11 fb11 fa11 ra11 rb11 vdd gnd tdc_arbiter
XA12 sa12 fa12 fb12 ra12 rb12 vdd gnd tdc_arbiter
XA13 sb13 fb13 fa13 ra13 rb13 vdd gnd tdc_arbiter
XA14 sa14 fa14 fb14 ra14 rb14 vdd gnd tdc_arbiter
XA15 sb15 fb15 fa15 ra15 rb15 vdd gnd tdc_arbiter
XA16 sa16 fa16 fb16 ra16 rb16 vdd gnd tdc_arbiter
XA17 sb17 fb17 fa17 ra17 rb17 vdd gnd tdc_arbiter
XA18 sa18 fa18 fb18 ra18 rb18 vdd gnd tdc_arbiter
XA19 sb19 fb19 fa19 ra19 rb19 vdd gnd tdc_arbiter
XA20 sa20 fa20 fb20 ra20 rb20 vdd gnd tdc_arbiter
XA21 sb21 fb21 fa21 ra21 rb21 vdd gnd tdc_arbiter
XA22 sa22 fa22 fb22 ra22 rb22 vdd gnd tdc_arbiter
XA23 sb23 fb23 fa23 ra23 rb23 vdd gnd tdc_arbiter
XA24 sa24 fa24 fb24 ra24 rb24 vdd gnd tdc_arbiter
XA25 sb25 fb25 fa25 ra25 rb25 vdd gnd tdc_arbiter
XA26 sa26 fa26 fb26 ra26 rb26 vdd gnd tdc_arbiter
XA27 sb27 fb27 fa27 ra27 rb27 vdd gnd tdc_arbiter
XA28 sa28 fa28 fb28 ra28 rb28 vdd gnd tdc_arbiter
XA29 sb29 fb29 fa29 ra29 rb29 vdd gnd tdc_arbiter
XA30 sa30 fa30 fb30 ra30 rb30 vdd gnd tdc_arbiter
XA31 sb31 fb31 fa31 ra31 rb31 vdd gnd tdc_arbiter
XA32 sa32 fa32 fb32 ra32 rb32 vdd gnd tdc_arbiter
XA33 sb33 fb33 fa33 ra33 rb33 vdd gnd tdc_arbiter
XA34 sa34 fa34 fb34 ra34 rb34 vdd gnd tdc_arbiter
XA35 sb35 fb35 fa35 ra35 rb35 vdd gnd tdc_arbiter
XA36 sa36 fa36 fb36 ra36 rb36 vdd gnd tdc_arbiter
XA37 sb37 fb37 fa37 ra37 rb37 vdd gnd tdc_arbiter
XA38 sa38 fa38 fb38 ra38 rb38 vdd gnd tdc_arbiter
XA39 sb39 fb39 fa39 ra39 rb39 vdd gnd tdc_arbiter
XA40 sa40 fa40 fb40 ra40 rb40 vdd gnd tdc_arbiter
XA41 sb41 fb41 fa41 ra41 rb41 vdd gnd tdc_arbiter
XA42 sa42 fa42 fb42 ra42 rb42 vdd gnd tdc_arbiter
XA43 sb43 fb43 fa43 ra43 rb43 vdd gnd tdc_arbiter
XA44 sa44 fa44 fb44 ra44 rb44 vdd gnd tdc_arbiter
XA45 sb45 fb45 fa45 ra45 rb45 vdd gnd tdc_arbiter
XA46 sa46 fa46 fb46 ra46 rb46 vdd gnd tdc_arbiter
XA47 sb47 fb47 fa47 ra47 rb47 vdd gnd tdc_arbiter
XA48 sa48 fa48 fb48 ra48 rb48 vdd gnd tdc_arbiter
XA49 sb49 fb49 fa49 ra49 rb49 vdd gnd tdc_arbiter
XA50 sa50 fa50 fb50 ra50 rb50 vdd gnd tdc_arbiter
XA51 sb51 fb51 fa51 ra51 rb51 vdd gnd tdc_arbiter
XA52 sa52 fa52 fb52 ra52 rb52 vdd gnd tdc_arbiter
XA53 sb53 fb53 fa53 ra53 rb53 vdd gnd tdc_arbiter
XA54 sa54 fa54 fb54 ra54 rb54 vdd gnd tdc_arbiter
XA55 sb55 fb55 fa55 ra55 rb55 vdd gnd tdc_arbiter
XA56 sa56 fa56 fb56 ra56 rb56 vdd gnd tdc_arbiter
XA57 sb57 fb57 fa57 ra57 rb57 vdd gnd tdc_arbiter
XA58 sa58 fa58 fb58 ra58 rb58 vdd gnd tdc_arbiter
XA59 sb59 fb59 fa59 ra59 rb59 vdd gnd tdc_arbiter
XA60 sa60 fa60 fb60 ra60 rb60 vdd gnd tdc_arbiter
XA61 sb61 fb61 fa61 ra61 rb61 vdd gnd tdc_arbiter
XA62 sa62 fa62 fb62 ra62 rb62 vdd gnd tdc_arbiter
XA63 sb63 fb63 fa63 ra63 rb63 vdd gnd tdc_arbiter

* Output register
XR0 ra0 rb0 done therm0 vdd gnd tdc_store
XR1 ra1 rb1 done therm1 vdd gnd tdc_store
XR2 ra2 rb2 done therm2 vdd gnd tdc_store
XR3 ra3 rb3 done therm3 vdd gnd tdc_store
XR4 ra4 rb4 done therm4 vdd gnd tdc_store
XR5 ra5 rb5 done therm5 vdd gnd tdc_store
XR6 ra6 rb6 done therm6 vdd gnd tdc_store
XR7 ra7 rb7 done therm7 vdd gnd tdc_store
XR8 ra8 rb8 done therm8 vdd gnd tdc_store
XR9 ra9 rb9 done therm9 vdd gnd tdc_store
XR10 ra10 rb10 done therm10 vdd gnd tdc_store
XR11 ra11 rb11 done therm11 vdd gnd tdc_store
XR12 ra12 rb12 done therm12 vdd gnd tdc_store
XR13 ra13 rb13 done therm13 vdd gnd tdc_store
XR14 ra14 rb14 done therm14 vdd gnd tdc_store
XR15 ra15 rb15 done therm15 vdd gnd tdc_store
XR16 ra16 rb16 done therm16 vdd gnd tdc_store
XR17 ra17 rb17 done therm17 vdd gnd tdc_store
XR18 ra18 rb18 done therm18 vdd gnd tdc_store
XR19 ra19 rb19 done therm19 vdd gnd tdc_store
XR20 ra20 rb20 done therm20 vdd gnd tdc_store
XR21 ra21 rb21 done therm21 vdd gnd tdc_store
XR22 ra22 rb22 done therm22 vdd gnd tdc_store
XR23 ra23 rb23 done therm23 vdd gnd tdc_store
XR24 ra24 rb24 done therm24 vdd gnd tdc_store
XR25 ra25 rb25 done therm25 vdd gnd tdc_store
XR26 ra26 rb26 done therm26 vdd gnd tdc_store
XR27 ra27 rb27 done therm27 vdd gnd tdc_store
XR28 ra28 rb28 done therm28 vdd gnd tdc_store
XR29 ra29 rb29 done therm29 vdd gnd tdc_store
XR30 ra30 rb30 done therm30 vdd gnd tdc_store
XR31 ra31 rb31 done therm31 vdd gnd tdc_store
XR32 ra32 rb32 done therm32 vdd gnd tdc_store
XR33 ra33 rb33 done therm33 vdd gnd tdc_store
XR34 ra34 rb34 done therm34 vdd gnd tdc_store
XR35 ra35 rb35 done therm35 vdd gnd tdc_store
XR36 ra36 rb36 done therm36 vdd gnd tdc_store
XR37 ra37 rb37 done therm37 vdd gnd tdc_store
XR38 ra38 rb38 done therm38 vdd gnd tdc_store
XR39 ra39 rb39 done therm39 vdd gnd tdc_store
XR40 ra40 rb40 done therm40 vdd gnd tdc_store
XR41 ra41 rb41 done therm41 vdd gnd tdc_store
XR42 ra42 rb42 done therm42 vdd gnd tdc_store
XR43 ra43 rb43 done therm43 vdd gnd tdc_store
XR44 ra44 rb44 done therm44 vdd gnd tdc_store
XR45 ra45 rb45 done therm45 vdd gnd tdc_store
XR46 ra46 rb46 done therm46 vdd gnd tdc_store
XR47 ra47 rb47 done therm47 vdd gnd tdc_store
XR48 ra48 rb48 done therm48 vdd gnd tdc_store
XR49 ra49 rb49 done therm49 vdd gnd tdc_store
XR50 ra50 rb50 done therm50 vdd gnd tdc_store
XR51 ra51 rb51 done therm51 vdd gnd tdc_store
XR52 ra52 rb52 done therm52 vdd gnd tdc_store
XR53 ra53 rb53 done therm53 vdd gnd tdc_store
XR54 ra54 rb54 done therm54 vdd gnd tdc_store
XR55 ra55 rb55 done therm55 vdd gnd tdc_store
XR56 ra56 rb56 done therm56 vdd gnd tdc_store
XR57 ra57 rb57 done therm57 vdd gnd tdc_store
XR58 ra58 rb58 done therm58 vdd gnd tdc_store
XR59 ra59 rb59 done therm59 vdd gnd tdc_store
XR60 ra60 rb60 done therm60 vdd gnd tdc_store
XR61 ra61 rb61 done therm61 vdd gnd tdc_store
XR62 ra62 rb62 done therm62 vdd gnd tdc_store
XR63 ra63 rb63 done therm63 vdd gnd tdc_store
XRS mutex2 mutex1 done sign vdd gnd tdc_store

* Time the done pulse and the reset pulse from the end of the slow line
* The reset pulse starts two delays after done has fallen, so every arbiter holds its decision
* until the register has closed.
XD1 sa64 end1 vdd gnd tdc_inv l=0.4u  ; three of these set a done pulse of about 300 ps
XD2 end1 end2 vdd gnd tdc_inv l=0.4u
XD3 end2 end3 vdd gnd tdc_inv l=0.4u
XD4 end3 end4 vdd gnd tdc_inv l=0.4u
XD5 end4 end5 vdd gnd tdc_inv l=0.4u
XD6 end5 end6 vdd gnd tdc_inv l=0.4u
XD7 end6 end7 vdd gnd tdc_inv l=0.4u
XD8 end7 end8 vdd gnd tdc_inv l=0.4u
XD9 sa64 end3 doneb1 vdd gnd tdc_nand2
XD10 doneb1 done1 vdd gnd tdc_inv wn=0.6u wp=0.9u
XD11 done1 doneb2 vdd gnd tdc_inv wn=1.5u wp=2.2u
XD12 doneb2 done vdd gnd tdc_inv wn=4u wp=6u  ; 130 write gates and the wire
XD13 end5 end8 pulse vdd gnd tdc_nor2
XCD done gnd cparasitic c=40f

* Hold the reset until both latches have cleared
XRL1 rst start_a pulse watchdog rstb vdd gnd tdc_aoi211
XRL2 rstb rst vdd gnd tdc_inv

* Clear latches left set at power-up
* A latch that powers up set would keep the lines busy for good. When the lines stay busy with
* both inputs low for longer than a conversion, the reset is forced.
XW1 up down quiet vdd gnd tdc_nor2
XW2 start_a quiet stuckb vdd gnd tdc_nand2 wn=0.3u wp=0.3u
XW3 stuckb wd1 vdd gnd tdc_inv wn=0.15u wp=0.15u l=2u  ; long devices for a few ns of delay
XW4 wd1 wd2 vdd gnd tdc_inv wn=0.15u wp=0.15u l=2u
XW5 wd2 wd3 vdd gnd tdc_inv wn=0.15u wp=0.15u l=2u
XW6 wd3 wd4 vdd gnd tdc_inv wn=0.15u wp=0.15u l=2u
XW7 stuckb wd4 watchdog vdd gnd tdc_nor2

.ends
