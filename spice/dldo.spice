* Crold top level

.subckt dldo VIN VDDC VSS VOUT VREF CLK SLOW RST_N

* Blocks
Xcomparator VDDC VSS clkc VREF VOUT up upb comparator
Xpulsegen VDDC VSS clkc clkr pulsegen
Xlogic VDDC VSS CLK SLOW RST_N clkc clkr up upb
+ g31 g30 g29 g28 g27 g26 g25 g24 g23 g22 g21 g20 g19 g18 g17 g16
+ g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 gf1 gf0 gaux gauxf
+ clkv vhi tap_n7 tap_n6 tap_n5 tap_n4 tap_n3 tap_n2 tap_n1 tap_n0
+ range_n3 range_n2 range_n1 range_n0 dldo_logic
Xpass VIN VOUT
+ g31 g30 g29 g28 g27 g26 g25 g24 g23 g22 g21 g20 g19 g18 g17 g16
+ g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 gf1 gf0 gaux gauxf
+ range_n3 range_n2 range_n1 range_n0 pass_array
Xcap VOUT VSS out_cap

* Supply range sense
* The range comparator takes VREF on INP, where its filter sits, so the
* tap node sees only a gate.
Xdivider VDDC VSS tap_n7 tap_n6 tap_n5 tap_n4 tap_n3 tap_n2 tap_n1 tap_n0 tap range_divider
Xrange VDDC VSS clkv VREF tap vlo vhi comparator

* Estimated wire loads
* Clock and decision nets run about 100 um across the controller,
* gate lines about 60 um into the array, at roughly 0.1 fF/um.
Cw_clkc clkc VSS 15f
Cw_clkr clkr VSS 10f
Cw_up up VSS 20f
Cw_upb upb VSS 10f
Cw_gaux gaux VSS 8f
Cw_gauxf gauxf VSS 8f
Cw_gf1 gf1 VSS 6f
Cw_gf0 gf0 VSS 6f
Cw_vref VREF VSS 20f
Cw_clkv clkv VSS 10f
Cw_vhi vhi VSS 5f
Cw_tap tap VSS 5f
Cw_g31 g31 VSS 6f
Cw_g30 g30 VSS 6f
Cw_g29 g29 VSS 6f
Cw_g28 g28 VSS 6f
Cw_g27 g27 VSS 6f
Cw_g26 g26 VSS 6f
Cw_g25 g25 VSS 6f
Cw_g24 g24 VSS 6f
Cw_g23 g23 VSS 6f
Cw_g22 g22 VSS 6f
Cw_g21 g21 VSS 6f
Cw_g20 g20 VSS 6f
Cw_g19 g19 VSS 6f
Cw_g18 g18 VSS 6f
Cw_g17 g17 VSS 6f
Cw_g16 g16 VSS 6f
Cw_g15 g15 VSS 6f
Cw_g14 g14 VSS 6f
Cw_g13 g13 VSS 6f
Cw_g12 g12 VSS 6f
Cw_g11 g11 VSS 6f
Cw_g10 g10 VSS 6f
Cw_g9 g9 VSS 6f
Cw_g8 g8 VSS 6f
Cw_g7 g7 VSS 6f
Cw_g6 g6 VSS 6f
Cw_g5 g5 VSS 6f
Cw_g4 g4 VSS 6f
Cw_g3 g3 VSS 6f
Cw_g2 g2 VSS 6f
Cw_g1 g1 VSS 6f
Cw_g0 g0 VSS 6f

* Range code lines run across the whole array
Cw_range_n3 range_n3 VSS 20f
Cw_range_n2 range_n2 VSS 20f
Cw_range_n1 range_n1 VSS 20f
Cw_range_n0 range_n0 VSS 20f

.ends dldo
