* cmfb_loop: common-mode loop gain with the LO held in state A and in state B
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

* Mixer core with its bias and LO buffers, enabled by tie cells. The loop is opened
* between the error amplifier output (vga) and the load gates (vgb) for the probe.
.subckt held_mixer VDD VSS run hold_p hold_m rfp rfn lop lon ifp ifn vga vgb
xon on VDD VSS sg13g2_tiehi
xbias VDD VSS on ib_gm ib_sink ib_cg vref fs bias
xgm VDD VSS on fs rfp rfn dp dn ib_gm vcas gm_stage
xtr dp dn VDD sp sn ct transformer
xcg VDD VSS on ib_cg ib_sink sp sn qp qn ct cg_buffer
xquad VSS lo_p lo_m qp qn ifp ifn quad
xload VDD VSS vgb ifp ifn if_load
xcmfb VDD VSS on ifp ifn vref ib_sink vga cmfb
xlop VDD VSS lop run hold_p lo_p lo_buffer
xlon VDD VSS lon run hold_m lo_m lo_buffer
.ends held_mixer

* supply
vdd vdd 0 {vdd}
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* state A: LOP chain high, LON chain low
xa vdd 0 lo hi lo rfpa rfna lopa lona ifpa ifna vgaa vgba held_mixer
vza vgba vgaa dc 0 ac 0
iza 0 vgba dc 0 ac 0

* state B: LOP chain low, LON chain high
xb vdd 0 lo lo hi rfpb rfnb lopb lonb ifpb ifnb vgab vgbb held_mixer
vzb vgbb vgab dc 0 ac 0
izb 0 vgbb dc 0 ac 0

* running reference for the stack current
xr vdd 0 hi lo lo rfpr rfnr lopr lonr ifpr ifnr vgar vgar held_mixer
vlop losp 0 dc 0 sin(0 0.3 2.44g)
vlon losn 0 dc 0 sin(0 -0.3 2.44g)
rlop losp lopr 50
rlon losn lonr 50

* sources and IF loads, as in the application
rrfpa rfpa 0 50
rrfna rfna 0 50
rlopa lopa 0 50
rlona lona 0 50
rifa ifpa ifna 2k
cifa ifpa ifna 0.5p
rrfpb rfpb 0 50
rrfnb rfnb 0 50
rlopb lopb 0 50
rlonb lonb 0 50
rifb ifpb ifnb 2k
cifb ifpb ifnb 0.5p
rrfpr rfpr 0 50
rrfnr rfnr 0 50
rifr ifpr ifnr 2k
cifr ifpr ifnr 0.5p

.control
* stack current of the running copy, averaged over LO periods after settling
tran 10p 150n 0 20p
let stack_run = l.xr.xtr.ls1#branch + l.xr.xtr.ls2#branch
meas tran stack_avg avg stack_run from=100n to=150n

* operating points with the LO held
op
let stack_a = l.xa.xtr.ls1#branch + l.xa.xtr.ls2#branch
let stack_b = l.xb.xtr.ls1#branch + l.xb.xtr.ls2#branch
let ratio_a = stack_a / tran1.stack_avg
let ratio_b = stack_b / tran1.stack_avg
print stack_a stack_b tran1.stack_avg ratio_a ratio_b
print v(ifpa) v(ifna) v(ifpb) v(ifnb)

* voltage injection
alter vza acmag=1
alter vzb acmag=1
ac dec 40 100k 10g
let tva = -v(vgaa)/v(vgba)
let tvb = -v(vgab)/v(vgbb)

* current injection
alter vza acmag=0
alter vzb acmag=0
alter iza acmag=1
alter izb acmag=1
ac dec 40 100k 10g
let tia = i(vza)/(1 - i(vza))
let tib = i(vzb)/(1 - i(vzb))

* Middlebrook's combination and the margin at the crossover
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let ta_db = db(ta)
let tb_db = db(tb)
let ta_ph = 180/pi*cph(ta)
let tb_ph = 180/pi*cph(tb)
meas ac dc_gain_a_db find ta_db at=100k
meas ac dc_gain_b_db find tb_db at=100k
meas ac crossover_a when ta_db=0 fall=1
meas ac crossover_b when tb_db=0 fall=1
meas ac phase_a find ta_ph at=crossover_a
meas ac phase_b find tb_ph at=crossover_b
let margin_a = 180 + phase_a
let margin_b = 180 + phase_b

* Print a margin only where the held operating point carries the running stack current
if abs(op1.ratio_a - 1) < 0.1
  echo "phase_margin_deg = $&margin_a"
else
  echo "state A: held stack current is $&op1.ratio_a of the running one, no margin printed"
end
if abs(op1.ratio_b - 1) < 0.1
  echo "phase_margin_deg = $&margin_b"
else
  echo "state B: held stack current is $&op1.ratio_b of the running one, no margin printed"
end
.endc
.end
