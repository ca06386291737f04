* Test word through the RTL under Icarus

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../rtl/ctrl_cosim.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* Supplies
vvddt vddt 0 {vdd}
vvdd vdd 0 {vdd}

* Test pins, 1 kohm source and 200 ps edges
* Reset, then 0xA5, 0x3C and 0x4E sent bit 0 first, with TDI moving at falling TCK.
* The first two are bit palindromes, so the third is needed to catch a reversed bit order.
vrstn rstn_source 0 pwl(0 0  10n 0  10.2n {vdd})
vtck tck_source 0 pwl(0 0  17n 0  17.2n {vdd}  22n {vdd}  22.2n 0  27n 0
+ 27.2n {vdd}  32n {vdd}  32.2n 0  37n 0  37.2n {vdd}  42n {vdd}
+ 42.2n 0  47n 0  47.2n {vdd}  52n {vdd}  52.2n 0  57n 0
+ 57.2n {vdd}  62n {vdd}  62.2n 0  67n 0  67.2n {vdd}  72n {vdd}
+ 72.2n 0  77n 0  77.2n {vdd}  82n {vdd}  82.2n 0  87n 0
+ 87.2n {vdd}  92n {vdd}  92.2n 0  117n 0  117.2n {vdd}  122n {vdd}
+ 122.2n 0  127n 0  127.2n {vdd}  132n {vdd}  132.2n 0  137n 0
+ 137.2n {vdd}  142n {vdd}  142.2n 0  147n 0  147.2n {vdd}  152n {vdd}
+ 152.2n 0  157n 0  157.2n {vdd}  162n {vdd}  162.2n 0  167n 0
+ 167.2n {vdd}  172n {vdd}  172.2n 0  177n 0  177.2n {vdd}  182n {vdd}
+ 182.2n 0  187n 0  187.2n {vdd}  192n {vdd}  192.2n 0  217n 0
+ 217.2n {vdd}  222n {vdd}  222.2n 0  227n 0  227.2n {vdd}  232n {vdd}
+ 232.2n 0  237n 0  237.2n {vdd}  242n {vdd}  242.2n 0  247n 0
+ 247.2n {vdd}  252n {vdd}  252.2n 0  257n 0  257.2n {vdd}  262n {vdd}
+ 262.2n 0  267n 0  267.2n {vdd}  272n {vdd}  272.2n 0  277n 0
+ 277.2n {vdd}  282n {vdd}  282.2n 0  287n 0  287.2n {vdd}  292n {vdd}
+ 292.2n 0)
vtdi tdi_source 0 pwl(0 0  12n 0  12.2n {vdd}  22n {vdd}  22.2n 0  32n 0
+ 32.2n {vdd}  42n {vdd}  42.2n 0  62n 0  62.2n {vdd}  72n {vdd}
+ 72.2n 0  82n 0  82.2n {vdd}  112n {vdd}  112.2n 0  132n 0
+ 132.2n {vdd}  172n {vdd}  172.2n 0  222n 0  222.2n {vdd}  252n {vdd}
+ 252.2n 0  272n 0  272.2n {vdd}  282n {vdd}  282.2n 0)
vtle tle_source 0 pwl(0 0  95n 0  95.2n {vdd}  100n {vdd}  100.2n 0  195n 0
+ 195.2n {vdd}  200n {vdd}  200.2n 0  295n 0  295.2n {vdd}  300n {vdd}
+ 300.2n 0)
rrstn rstn_source rstn 1k
rtck tck_source tck 1k
rtdi tdi_source tdi 1k
rtle tle_source tle 1k

* Test word
xctrl vddt 0 tck tdi tle rstn mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase ctrl

* Next-stage loads
xload_mon_en mon_en_load mon_en vdd 0 sg13g2_buf_1
xload_gm_on gm_on_load gm_on vdd 0 sg13g2_buf_1
xload_sw_on sw_on_load sw_on vdd 0 sg13g2_buf_1
xload_lo_on lo_on_load lo_on vdd 0 sg13g2_buf_1
xload_gm_off gm_off_load gm_off vdd 0 sg13g2_buf_1
xload_sw_off sw_off_load sw_off vdd 0 sg13g2_buf_1
xload_lo_hold lo_hold_load lo_hold vdd 0 sg13g2_buf_1
xload_lo_phase lo_phase_load lo_phase vdd 0 sg13g2_buf_1

.control
save v(vddt) v(mon_en) v(gm_on) v(sw_on) v(lo_on) v(gm_off) v(sw_off) v(lo_hold) v(lo_phase)
tran 200p 310n

* Expected words, bit 0 first: in reset, then after each load and just before the next one
compose expected values 0 0 0 0 0 0 0 0  1 0 1 0 0 1 0 1  1 0 1 0 0 1 0 1  0 0 1 1 1 1 0 0
+ 0 0 1 1 1 1 0 0  0 1 1 1 0 0 1 0
let missing = 0
let wrong = 0
let index = 0

* Read the supply
* A failed meas keeps the value from before, so each one starts from a level that no node can have.
let supply = -99
meas tran supply find v(vddt) at=5n
if supply < -1
  let missing = missing + 1
  let supply = 1
end

* Compare every output with its word, within 10% of the supply
foreach time 9n 105n 190n 205n 290n 305n
  echo "checking the word at $time"
  foreach pin mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase
    let output_level = -99
    meas tran output_level find v($pin) at=$time
    if output_level < -1
      let missing = missing + 1
    else
      if abs(output_level - expected[index] * supply) > 0.1 * supply
        let wrong = wrong + 1
        echo "wrong bit: $pin at $time"
      end
    end
    let index = index + 1
  end
end

* Report, and fail on any measure that found nothing
if missing > 0
  echo "ctrl: $&missing measures found no value"
  quit 1
end
echo "ctrl_errors = $&wrong"
.endc

.end
