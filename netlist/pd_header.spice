* ==============================================================================
* pd_header.spice: power-down header, rail discharge and reset hold
* ==============================================================================

.include sizes.spice

.subckt pd_header vdd vvdd vss pd rst_n reset

* ------------------------------------------------------------------------------
* Power-down buffer, always on
* ------------------------------------------------------------------------------
* Always-on PMOS that block vdd in power-down are hvt or at least 0.35 um long,
* because the regular device at 0.15 um leaks about 44 nA per um at ff.

* small, one gate load on pd for the host
XMbuffer1_p pd_n        pd   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
XMbuffer1_n pd_n        pd   vss vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15
+ ad=0.145  as=0.145  pd=1.58 ps=1.58

* header gate driver, strong turn-off, minimum pull-down against the inrush
XMbuffer2_p header_gate pd_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15
+ ad=1.16   as=1.16   pd=8.58 ps=8.58
XMbuffer2_n header_gate pd_n vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Header and rail discharge
* ------------------------------------------------------------------------------

* 320 um in all: under 30 mV at 1.85 mA (50 uA legs), slow PMOS, 1.62 V, -20 C
XMheader1 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader2 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader3 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader4 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader5 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader6 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader7 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMheader8 vvdd header_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* pulls vvdd and the gated outputs to vss, small to limit the crossover
XMdischarge vvdd header_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* The capacitor is a PMOS in accumulation, with its well, source and drain on
* vss. An inverted PMOS loses most of its capacitance within a threshold of
* vdd, which moved the release below 50 ns at sf. pd clears the capacitor
* directly, so a 5 ns pulse restarts the full delay.

* about 55 kohm and 1.7 pF, release 55 to 69 ns over the corners
XRdelay       pd_n  delay vss  sky130_fd_pr__res_high_po w=0.35 l={delay_length}
XMdelay_cap   vss   delay vss vss sky130_fd_pr__pfet_01v8 w=15 l=15
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
* empties the capacitor within a 5 ns pulse
XMdelay_clear delay pd    vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15
+ ad=1.16 as=1.16 pd=8.58  ps=8.58

* Trip point near mid-supply. The hvt PMOS moves the trip less between the
* sf and fs skews than a regular one, which set a 60 to 82 ns spread.
XMdelay1_p delay_n  delay   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3   l=0.15
+ ad=0.87  as=0.87  pd=6.58 ps=6.58
XMdelay1_n delay_n  delay   vss vss sky130_fd_pr__nfet_01v8     w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMdelay2_p delay_ok delay_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMdelay2_n delay_ok delay_n vss vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Rail sense
* ------------------------------------------------------------------------------
* Compares 2/3 of vvdd with 8/13 of vdd, so release needs vvdd within about
* 7.7% of vdd. The taps sit near 0.62 vdd, where the NMOS pair and its mirror
* both keep saturation from 1.62 to 1.98 V. The sense runs only between the
* fall of pd and the release of rst_n, and draws nothing in power-down or
* during the read.

* sense_enable = nor(pd, rst_n)
XMenable_p1 enable_mid   pd    vdd        vdd sky130_fd_pr__pfet_01v8_hvt w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMenable_p2 sense_enable rst_n enable_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMenable_n1 sense_enable pd    vss        vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenable_n2 sense_enable rst_n vss        vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* dividers of equal units (about 19.5 kohm) for exact ratios, 7 uA from vdd
* and 14 uA from vvdd while enabled
XRsupply1  vdd       supply1   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply2  supply1   supply2   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply3  supply2   supply3   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply4  supply3   supply4   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply5  supply4   tap_vdd   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply6  tap_vdd   supply6   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply7  supply6   supply7   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply8  supply7   supply8   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply9  supply8   supply9   vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply10 supply9   supply10  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply11 supply10  supply11  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply12 supply11  supply12  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRsupply13 supply12  supply_off vss sky130_fd_pr__res_high_po w=0.35 l=20
XMsupply_switch supply_off sense_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

XRrail1 vvdd      rail1     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRrail2 rail1     tap_vvdd  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRrail3 tap_vvdd  rail3     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRrail4 rail3     rail4     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRrail5 rail4     rail5     vss sky130_fd_pr__res_high_po w=0.35 l=20
XRrail6 rail5     rail_off  vss sky130_fd_pr__res_high_po w=0.35 l=20
XMrail_switch rail_off sense_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator, out low once tap_vvdd is above tap_vdd. The pair is long for a
* few mV of offset and the tail carries about 3 uA. The mirror is lvt because
* the regular PMOS needs about 1 V of gate drive to conduct.
XMcompare_vdd  mirror   tap_vdd      compare_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcompare_vvdd out      tap_vvdd     compare_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcompare_tail compare_tail sense_enable vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmirror_diode mirror   mirror       vdd          vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirror_out   out      mirror       vdd          vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* holds out at vdd while disabled, so the lvt mirror sees no drain voltage
XMout_park     out      sense_enable vdd          vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage with a weak load, tripping well above the comparator's low level
XMstage_p rail_ok out vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25
+ ad=0.58   as=0.58   pd=4.58 ps=4.58
XMstage_n rail_ok vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Release latch
* ------------------------------------------------------------------------------
* rst_n = nor(pd, hold) and hold = aoi21(delay_ok, rail_ok, rst_n): pd clears
* rst_n at once, and once released it stays high until pd, whatever vvdd does.

XMhold_p1 hold_mid delay_ok vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_p2 hold_mid rail_ok  vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_p3 hold     rst_n    hold_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_n1 hold     delay_ok hold_and vss sky130_fd_pr__nfet_01v8     w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMhold_n2 hold_and rail_ok  vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMhold_n3 hold     rst_n    vss      vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* drives the sequencer's reset tree
XMreset_p1 reset_mid pd   vdd       vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_p2 rst_n     hold reset_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_n1 rst_n     pd   vss       vss sky130_fd_pr__nfet_01v8     w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_n2 rst_n     hold vss       vss sky130_fd_pr__nfet_01v8     w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output clamp drive, high until rst_n rises. The gated output buffers follow
* their undefined inputs part way up while vvdd ramps, so the macro's outputs
* are held at vss by clamps on this line until the reset lifts.
XMclamp_drive_p reset rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMclamp_drive_n reset rst_n vss vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pd_header
