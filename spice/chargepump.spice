.subckt chargepump up upb dn dnb out ibias ibias_amp hold preset0 preset1 vmid vlo vhi vdd vss

* CONTROL
Xpreset_none preset0 preset1 preset_none vdd vss chargepump_nor
Xpreset_any preset_none preset_any vdd vss chargepump_inv
Xrun hold preset_any run vdd vss chargepump_nor
Xpark run park vdd vss chargepump_inv
Xpreset0_b preset0 preset0_b vdd vss chargepump_inv
Xpreset1_b preset1 preset1_b vdd vss chargepump_inv
Xmid_b preset0 preset1_b mid_b vdd vss chargepump_nand
Xmid mid_b mid vdd vss chargepump_inv
Xlow_b preset1 preset0_b low_b vdd vss chargepump_nand
Xlow low_b low vdd vss chargepump_inv
Xhigh_b preset0 preset1 high_b vdd vss chargepump_nand
Xhigh high_b high vdd vss chargepump_inv

* REFERENCE
* ibias enters above 19 kOhm, which sets every NMOS and PMOS copy near 0.2 V Vds with its
* cascode gate on the upper end. The reference units share that Vds, and the input biases
* itself, so there is no state without current. Two reference units against four pump units
* give 2 ibias, and every cascode runs at the same current density as its copy.
XR1 ibias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 0.2 V across the NMOS units
XMN0 gate_n ibias n_source_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, half of MN7
XMN1a n_source_0 gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 2 um for matching and flicker
XMN1b n_source_0 gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 2 um for matching and flicker
XMP1a p_source_1 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, low threshold leaves room for the NMOS cascodes at ss
XMP1b p_source_1 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, low threshold leaves room for the NMOS cascodes at ss
XMP2 gate_p cascode_p p_source_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, half of MP6
XR2 gate_p cascode_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 0.2 V across the PMOS units
XMN2 cascode_p ibias n_source_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, as MN0
XMN3a n_source_1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the reference for the PMOS side
XMN3b n_source_1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the reference for the PMOS side

* PUMP CURRENT SOURCES
XMP5a up_source gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMP5b up_source gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMP5c up_source gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMP5d up_source gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMP6 up_leg cascode_p up_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, narrow to keep the steering node light
XMN6a down_source gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMN6b down_source gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMN6c down_source gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMN6d down_source gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 20 uA for the nominal bandwidth, 2 um for matching and flicker
XMN7 down_leg ibias down_source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, narrow to keep the steering node light

* STEERING
* Each switch pair has its own skewed inverters: the NMOS pair gets fast rising edges and the
* PMOS pair fast falling ones, so the incoming switch is on before the outgoing one turns off and
* the common node never floats. The detector's own edges settle too slowly for this, and with
* them the charge of a pulse moved with vctrl. Hold and preset open the current's path ahead of
* the steering and park it on dummy, so no pulse passes a gate of theirs.
Xdrive_up_on up up_on vdd vss chargepump_fall
Xdrive_up_off upb up_off vdd vss chargepump_fall
Xdrive_down_on dnb down_on vdd vss chargepump_rise
Xdrive_down_off dn down_off vdd vss chargepump_rise
XMP7 out up_on up_common vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate and channel charge, low threshold conducts at out = 0.5 V, 1.5 um keeps the up source saturated at 1.2 V
XMP9 dummy up_off up_common vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to MP7
XMP8 up_common park up_leg vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens the current path on hold or preset, static, so wide for headroom at ss with the resistors low
XMP10 dummy run up_leg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the current on hold or preset
XMN8 out down_on down_common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate and channel charge
XMN10 dummy down_off down_common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to MN8
XMN9 down_common run down_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the current path on hold or preset
XMN11 dummy park down_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the current on hold or preset
XC1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, absorbs the steering steps

* FOLLOWER AND PRESET
* Normally the amplifier holds dummy at out. On preset it follows the chosen level, senses out
* and drives out through the switch, which sits inside its loop.
XMN12 ibias_amp ibias_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode, 10 uA
Xamp plus minus dummy ibias_amp vdd vss chargepump_amp
Xpass_out out plus preset_none preset_any vdd vss chargepump_switch
Xpass_mid vmid plus mid mid_b vdd vss chargepump_switch
Xpass_low vlo plus low low_b vdd vss chargepump_switch
Xpass_high vhi plus high high_b vdd vss chargepump_switch
Xpass_feedback dummy minus preset_none preset_any vdd vss chargepump_switch
Xpass_sense out minus preset_any preset_none vdd vss chargepump_switch
XMN13 out preset_any dummy vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ preset drive, about 1 kOhm inside the loop
XMP11 out preset_none dummy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ preset drive
.ends

.subckt chargepump_amp inp inn out bias vdd vss

* BIAS
XMB1 source_p bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bias diode, 5 uA
XMB2 source_p source_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the PMOS sources
XMB4 cascode_n source_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA
XRB2 cascode_n mirror_n vss sky130_fd_pr__res_high_po w=0.35 l=47 $ sets the summing mirror's Vds near 0.2 V
XMB5 mirror_n cascode_n mirror_n_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the summing cascodes
XMB6 mirror_n_x mirror_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the summing mirror
XMB7 class_p_x class_p_x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica at an eighth, sets the quiescent current
XMB8 class_p class_p class_p_x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the floating PMOS
XMB9 class_p bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMB10 class_n source_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
XMB11 class_n class_n class_n_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the floating NMOS
XMB12 class_n_x class_n_x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica at an eighth, sets the quiescent current

* INPUT PAIRS
XMT1 tail_n bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail
XM1 gate_1 inn degen_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, weak inversion
XM2 gate_p inp degen_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, weak inversion
XRD1 degen_1 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=41.5 $ degeneration trades gm for slew rate
XRD2 degen_2 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=41.5 $ degeneration trades gm for slew rate
XMT2 tail_p source_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail
XM3 sum_1 inn degen_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, weak inversion
XM4 sum_2 inp degen_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, weak inversion
XRD3 degen_3 tail_p vss sky130_fd_pr__res_high_po w=0.35 l=41.5 $ degeneration trades gm for slew rate
XRD4 degen_4 tail_p vss sky130_fd_pr__res_high_po w=0.35 l=41.5 $ degeneration trades gm for slew rate

* SUMMING
XM5 gate_1 source_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ folding source
XM6 gate_p source_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ folding source
XM9 sum_1 gate_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
XM10 sum_2 gate_m vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
XM11 gate_m cascode_n sum_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XM12 gate_n cascode_n sum_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* CLASS AB CONTROL
XM13 gate_n class_p gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating source
XM14 gate_p class_n gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floating source
XM15 gate_m class_p gate_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the mirror side symmetric
XM16 gate_1 class_n gate_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the mirror side symmetric

* OUTPUT
XM17 out gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources over 150 uA
XM18 out gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks over 150 uA
XC1 gate_p out sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Miller
XC2 gate_n out sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Miller
.ends

.subckt chargepump_fall a y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the incoming PMOS switch on early
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns the outgoing one off late
.ends

.subckt chargepump_rise a y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall turns the outgoing NMOS switch off late
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise turns the incoming one on early
.ends

.subckt chargepump_switch a b on off vdd vss
XMN1 a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds a gate only
XMP1 a off b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds a gate only
.ends

.subckt chargepump_inv a y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
.ends

.subckt chargepump_nand a b y vdd vss
XMN1 y a stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMN2 stack b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
.ends

.subckt chargepump_nor a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum
XMP1 stack a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XMP2 y b stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
.ends
