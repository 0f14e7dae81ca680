.subckt bias en ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd vss

* ENABLE
XMEN1 enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, speed not critical
XMEN2 enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, speed not critical

* BETA MULTIPLIER
XMN1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, weak inversion at 2.6 uA
XMN2a gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2b gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2c gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2d gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2e gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2f gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2g gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMN2h gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, ratio 8 sets 2.6 uA with the degeneration
XMP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, 4 um keeps the copies within 1%
XMP2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XRB1 degen degen_1 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 29 kOhm in four segments
XRB2 degen_1 degen_2 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 29 kOhm in four segments
XRB3 degen_2 degen_3 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 29 kOhm in four segments
XRB4 degen_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 29 kOhm in four segments

* START-UP
XMS1 kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 0.1 uA
XMS2 kick gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overpowers the pull-up once the core runs
XMS3 kick enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the kick off while disabled
XMS4 gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down to start the core

* DISABLE
XMD1 gate_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMD2 gate_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMD3 drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* REFERENCE VOLTAGE
* Vgs of the diode falls with temperature and the beta-multiplier current across eight segments
* rises with it, so the reference sums to about 0.8 V with little drift.
XMP3 reference gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XRX1 reference reference_1 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX2 reference_1 reference_2 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX3 reference_2 reference_3 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX4 reference_3 reference_4 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX5 reference_4 reference_5 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX6 reference_5 reference_6 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX7 reference_6 reference_7 vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XRX8 reference_7 diode vss sky130_fd_pr__res_high_po w=1.41 l=30 $ eight beta-multiplier segments set the PTAT share
XMN3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular threshold, least corner spread of Vgs

* VOLTAGE TO CURRENT
XMP4a tail gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 5.2 uA, for slew at start-up
XMP4b tail gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 5.2 uA, for slew at start-up
XMP5 mirror tap tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps 0.8 V inside the input range at ss and -40 C
XMP6 drive reference tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to MP5
XMN4 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, long for gain
XMN5 drive mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, long for gain
XCC vdd drive sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF dominant pole, 52 deg or more
XMP7a loop_top drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units carry 10.3 uA
XMP7b loop_top drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units carry 10.3 uA
XMP7c loop_top drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units carry 10.3 uA
XMP7d loop_top drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units carry 10.3 uA

* REFERENCE STRING
* Reference across 32 filter segments sets the current, so Icp R follows the reference
* voltage alone. The 16 segments above the tap give the copies the same Vsd as the levels.
XRL48 loop_top loop_47 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL47 loop_47 loop_46 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL46 loop_46 loop_45 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL45 loop_45 loop_44 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL44 loop_44 loop_43 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL43 loop_43 loop_42 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL42 loop_42 loop_41 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL41 loop_41 loop_40 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL40 loop_40 loop_39 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL39 loop_39 loop_38 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL38 loop_38 loop_37 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL37 loop_37 loop_36 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL36 loop_36 loop_35 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL35 loop_35 loop_34 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL34 loop_34 loop_33 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL33 loop_33 tap vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL32 tap loop_31 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL31 loop_31 loop_30 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL30 loop_30 loop_29 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL29 loop_29 loop_28 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL28 loop_28 loop_27 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL27 loop_27 loop_26 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL26 loop_26 loop_25 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL25 loop_25 loop_24 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL24 loop_24 loop_23 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL23 loop_23 loop_22 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL22 loop_22 loop_21 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL21 loop_21 loop_20 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL20 loop_20 loop_19 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL19 loop_19 loop_18 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL18 loop_18 loop_17 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL17 loop_17 loop_16 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL16 loop_16 loop_15 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL15 loop_15 loop_14 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL14 loop_14 loop_13 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL13 loop_13 loop_12 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL12 loop_12 loop_11 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL11 loop_11 loop_10 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL10 loop_10 loop_9 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL9 loop_9 loop_8 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL8 loop_8 loop_7 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL7 loop_7 loop_6 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL6 loop_6 loop_5 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL5 loop_5 loop_4 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL4 loop_4 loop_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL3 loop_3 loop_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL2 loop_2 loop_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRL1 loop_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment

* LEVELS
* A copy of the reference current drives a second string, so a preset step on a level
* kicks no charge into the reference loop.
XMP8a vhi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, copy of the string current
XMP8b vhi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, copy of the string current
XMP8c vhi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, copy of the string current
XMP8d vhi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, copy of the string current
XRS48 vhi level_47 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS47 level_47 level_46 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS46 level_46 level_45 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS45 level_45 level_44 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS44 level_44 level_43 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS43 level_43 level_42 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS42 level_42 level_41 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS41 level_41 level_40 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS40 level_40 level_39 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS39 level_39 level_38 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS38 level_38 level_37 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS37 level_37 level_36 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS36 level_36 level_35 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS35 level_35 vmid vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS34 vmid level_33 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS33 level_33 level_32 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS32 level_32 level_31 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS31 level_31 level_30 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS30 level_30 level_29 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS29 level_29 level_28 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS28 level_28 level_27 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS27 level_27 level_26 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS26 level_26 level_25 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS25 level_25 level_24 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS24 level_24 level_23 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS23 level_23 level_22 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS22 level_22 level_21 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS21 level_21 vlo vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS20 vlo level_19 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS19 level_19 level_18 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS18 level_18 level_17 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS17 level_17 level_16 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS16 level_16 level_15 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS15 level_15 level_14 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS14 level_14 level_13 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS13 level_13 level_12 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS12 level_12 level_11 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS11 level_11 level_10 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS10 level_10 level_9 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS9 level_9 level_8 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS8 level_8 level_7 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS7 level_7 level_6 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS6 level_6 level_5 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS5 level_5 level_4 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS4 level_4 level_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS3 level_3 level_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS2 level_2 level_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XRS1 level_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ filter resistor segment
XCLO vlo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, takes the preset switching charge
XCMID vmid vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, takes the preset switching charge
XCHI vhi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, takes the preset switching charge

* OUTPUTS
* The V2I takes the string current, which holds over temperature, because the ring's bands are
* picked at one temperature and must hold their target at the other.
XMP9a ibias_cp drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the string current
XMP9b ibias_cp drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the string current
XMP9c ibias_cp drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the string current
XMP9d ibias_cp drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the string current
XMP10a ibias_amp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10.4 uA
XMP10b ibias_amp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10.4 uA
XMP10c ibias_amp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10.4 uA
XMP10d ibias_amp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10.4 uA
XMP11a ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11b ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11c ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11d ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11e ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11f ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11g ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
XMP11h ibias_v2i drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 21 uA, flat over temperature
.ends
