* controller

.include celem.sp
.subckt ctrl PREN WLEN WE RE RA WA RR WR PDONE ALLB QUIET WOK WBADB WLUP WLDN INIT VDDP VSS

* No stack here is deeper than three: deeper ones are slow at 0.75 V, and their inner
* nodes are bootstrapped out of the rails. Terms that would need a fourth device are taken
* from the small gates below. Each element's node is the complement of its output, except
* PRE's, whose output is PREN.

* input complements
XPWLUPB wlupb WLUP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNWLUPB wlupb WLUP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPWLDNB wldnb WLDN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNWLDNB wldnb WLDN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPWRB wrb WR VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNWRB wrb WR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPINITB initb INIT VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ seven INIT pull-ups
XNINITB initb INIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ACKN: both acknowledges low
XPAK1 ak1 RA VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPAK2 ackn WA ak1 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNAK1 ackn RA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNAK2 ackn WA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WLUB: low while the wordline is up at the far end (WLUP high, WLDN low)
XPWU1 wlub WLUP VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPWU2 wlub wldnb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNWU1 wlub WLUP wu1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWU2 wu1 wldnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* CLOSEDB: low once the wordline is down at the far end and WLEN is low
XPCL1 closedb wlupb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPCL2 closedb WLDN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPCL3 closedb wlenb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNCL1 closedb wlupb cl1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNCL2 cl1 WLDN cl2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ WLDN arrives last
XNCL3 cl2 wlenb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* WGO and WGOB: a write request with no read-back under way
XPGO1 go1 wrb VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPGO2 wgo rb go1 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNGO1 wgo wrb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNGO2 wgo rb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPGB1 wgob WR VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPGB2 wgob rbb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNGB1 wgob WR gb1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNGB2 gb1 rbb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* DRV: driving, the driven bitlines low, no pulse yet
XPDV1 dv1 web VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPDV2 dv2 pq dv1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPDV3 drv rb dv2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNDV1 drv web VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNDV2 drv pq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNDV3 drv rb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RBX and RBXB: in read-back, drivers off, the array resolved
XPRX1 rx1 rbb VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPRX2 rx2 we rx1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPRX3 rbx pq rx2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNRX1 rbx rbb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNRX2 rbx we VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNRX3 rbx pq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPRB1 rbxb rb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPRB2 rbxb web VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPRB3 rbxb pqb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNRB1 rbxb rb rb1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNRB2 rb1 web rb2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNRB3 rb2 pqb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* PQ: set PDONE·QUIET·ALLB, reset ¬PDONE·¬ALLB·¬QUIET; node pqb. Both tree outputs are
* waited for in both directions, so neither is read stale in the next phase
XNQS1 pqb QUIET q1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNQS2 q1 ALLB q3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNQS3 q3 PDONE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ column 15 arrives last
XPQR1 q2 PDONE VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XPQR2 q4 QUIET q2 VDDP sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XPQR3 pqb ALLB q4 VDDP sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ on the access path
XQ pq pqb VDDP VSS gcstage wn=0.6u wp=1.2u $ nine gates

* PRE: set ¬CLOSEDB·¬PQ·¬WE, reset PQ·ACKN·(RR + WR); node pre is PRE, INIT pulls it high
XPPS1 p1 closedb VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ the wordline's end arrives last
XPPS2 p2 pq p1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPPS3 pre we p2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNPR1 pre RR p3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a request arrives last, on the access path
XNPR2 pre WR p3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNPR3 p3 ackn p4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNPR4 p4 pq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRE PREN pre initb VDDP VSS gcstage_high wn=1u wp=2u $ precharge row buffer and seven gates

* RE: set RR·¬PRE·¬RA, reset RA; node reb
XNRS1 reb PREN g1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNRS2 g1 RR g2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNRS3 g2 rab VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPRR1 reb rab VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRE RE reb initb VDDP VSS gcstage_high wn=1u wp=2u $ 16 latch enables and 50 um of wire

* WLEN: set RR·¬PRE·¬RA + DRV·WOK + RB·PQ·¬PRE,
* reset ¬WLUB·(RA·¬RE + WA + RB·WE + ¬WGOB·¬WE); node wlenb
XNWS1 wlenb PREN h1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ read: on the access path
XNWS2 h1 RR h2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNWS3 h2 rab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNWS4 wlenb WOK h3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ write pulse
XNWS5 h3 drv VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWS6 wlenb PREN h4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ read-back
XNWS7 h4 pq h5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWS8 h5 rb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPWR1 k1 wlub VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ shared by the four terms
XPWR2 k2 rab k1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ end of a read
XPWR3 wlenb RE k2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPWR4 wlenb wab k1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ end of a good read-back
XPWR5 k3 rbb k1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ end of the write pulse
XPWR6 wlenb web k3 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPWR7 k4 wgob k1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ end of a wrong read-back
XPWR8 wlenb we k4 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWLEN WLEN wlenb initb VDDP VSS gcstage_high wn=1u wp=2u $ four predecoder gates, ten gates here, wire

* WE: set WGO·¬PRE·PQ, reset RB·¬CLOSEDB; node web
XNES1 web PREN m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNES2 m1 wgo m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNES3 m2 pq VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPER1 m3 rbb VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPER2 web closedb m3 VDDP sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWE WE web initb VDDP VSS gcstage_high wn=0.6u wp=1.2u $ write driver buffer and six gates here

* RB: set WE·WLUP, reset WA + WBAD·WLEN·¬RBXB; node rbb
XNBS1 rbb we j1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNBS2 j1 WLUP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPBR1 rbb wab VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPBR2 j2 WBADB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPBR3 j3 wlenb j2 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPBR4 rbb rbxb j3 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XRB rb rbb initb VDDP VSS gcstage_high

* RA: set RE·¬PQ, reset ¬RR·PQ; node rab
XNAS1 rab RE a1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ read completion
XNAS2 a1 pqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPAR1 a2 pqb VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPAR2 rab RR a2 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XRA RA rab initb VDDP VSS gcstage_high

* WA: set RBX·WOK·WLEN, reset ¬WR·PQ·¬RB; node wab
XNWA1 wab WOK b1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWA2 b1 rbx b2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWA3 b2 WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPWA1 b3 pqb VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPWA2 b4 WR b3 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPWA3 wab rb b4 VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWA WA wab initb VDDP VSS gcstage_high

.ends ctrl
