* ==============================================================================
* frontend.spice    track and ring switches with break-before-make drivers
* ==============================================================================

.subckt frontend vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm
+ track vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Break-before-make
* ------------------------------------------------------------------------------
* Each pair is enabled only once both gate lines of the other pair have
* crossed mid-supply, read at the switch gates after the drivers, so the
* 1 kOhm input and stage B's output are never joined through stage A's input.

xtrack_b     track                   vssd vssd vddd vddd track_b      sky130_fd_sc_hd__inv_2
xtrack_en    track_b ring_n ring_pb  vssd vssd vddd vddd track_en     sky130_fd_sc_hd__nor3_1
xring_en     track track_n track_pb  vssd vssd vddd vddd ring_en      sky130_fd_sc_hd__nor3_1
xtrack_pb    track_p                 vssd vssd vddd vddd track_pb     sky130_fd_sc_hd__inv_1
xring_pb     ring_p                  vssd vssd vddd vddd ring_pb      sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------
* nfet lines carry about 0.12 pF and pfet lines about 0.9 pF of gate.

xtrack_n     track_en                vssd vssd vddd vddd track_n      sky130_fd_sc_hd__buf_4
xtrack_p     track_en                vssd vssd vddd vddd track_p      sky130_fd_sc_hd__clkinv_8
xring_n      ring_en                 vssd vssd vddd vddd ring_n       sky130_fd_sc_hd__buf_4
xring_p      ring_en                 vssd vssd vddd vddd ring_p       sky130_fd_sc_hd__clkinv_8

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* track pair, m=16 for under 270 ohm Ron spread at ss_cold
xtrackp   vinp   ainp   track_n  track_p  vdda  vssa  tg  m=16
xtrackn   vinn   ainn   track_n  track_p  vdda  vssa  tg  m=16

* ring pair, stage B residue into stage A
xringp    boutp  ainp   ring_n   ring_p   vdda  vssa  tg  m=16
xringn    boutn  ainn   ring_n   ring_p   vdda  vssa  tg  m=16

* stage B dummy track pair, held off
xdummyp   vcm    binp   vssa     vdda     vdda  vssa  tg  m=16
xdummyn   vcm    binn   vssa     vdda     vdda  vssa  tg  m=16

* stage B ring pair, held on
xholdp    aoutp  binp   vdda     vssa     vdda  vssa  tg  m=16
xholdn    aoutn  binn   vdda     vssa     vdda  vssa  tg  m=16

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Removed once drawn. The gate lines run the length of both pairs.

cw_vinp    vinp     vssa   20f
cw_vinn    vinn     vssa   20f
cw_ainp    ainp     vssa   15f
cw_ainn    ainn     vssa   15f
cw_binp    binp     vssa   15f
cw_binn    binn     vssa   15f
cw_boutp   boutp    vssa   30f
cw_boutn   boutn    vssa   30f
cw_aoutp   aoutp    vssa   30f
cw_aoutn   aoutn    vssa   30f
cw_track_n track_n  vssd   20f
cw_track_p track_p  vssd   20f
cw_ring_n  ring_n   vssd   20f
cw_ring_p  ring_p   vssd   20f

.ends frontend
