* ==============================================================================
* frontend.spice    track switches, ring switches and stage B dummy
* ==============================================================================

.subckt frontend vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm
+ track track_b vdda vssa

* track pair, m=16 for under 270 ohm Ron spread at ss_cold
xtrackp   vinp   ainp   track    track_b  vdda  vssa  tg  m=16
xtrackn   vinn   ainn   track    track_b  vdda  vssa  tg  m=16

* ring pair, stage B residue into stage A
xringp    boutp  ainp   track_b  track    vdda  vssa  tg  m=16
xringn    boutn  ainn   track_b  track    vdda  vssa  tg  m=16

* stage B dummy track pair, held off
xdummyp   vcm    binp   vssa     vdda     vdda  vssa  tg  m=16
xdummyn   vcm    binn   vssa     vdda     vdda  vssa  tg  m=16

* stage B ring pair, held on
xholdp    aoutp  binp   vdda     vssa     vdda  vssa  tg  m=16
xholdn    aoutn  binn   vdda     vssa     vdda  vssa  tg  m=16

* wire estimates, removed once drawn
cw_vinp   vinp   vssa   20f
cw_vinn   vinn   vssa   20f
cw_ainp   ainp   vssa   15f
cw_ainn   ainn   vssa   15f
cw_binp   binp   vssa   15f
cw_binn   binn   vssa   15f
cw_boutp  boutp  vssa   30f
cw_boutn  boutn  vssa   30f
cw_aoutp  aoutp  vssa   30f
cw_aoutn  aoutn  vssa   30f

.ends frontend
