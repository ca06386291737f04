* trstn_powerup: test word powered up through its header, then one load strobe
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/giefoldmixer.spice
.include ../build/ctrl_gates.spice
.param vdd=1.2

* supply, enable low
vdd vdd 0 {vdd}
ven en 0 0

* RF and LO at rest through their source resistance
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* IF load
rif ifp ifn 2k
cif ifp ifn 0.5p

* TRSTN rises at 200 ns and TLE is strobed at 300 ns, both from a 1 kohm tester driver
.param trise=1n
vtrstn trstn_source 0 pwl(0 0 200n 0 {200n+trise} {vdd})
vtle tle_source 0 pwl(0 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0)
rtrstn trstn_source trstn 1k
rtle tle_source tle 1k

* TCK and TDI left open, held by their pull-downs
xdut vdd 0 rfp rfn lop lon ifp ifn en mon tck tdi tle trstn giefoldmixer

* Tilt bits 0 to 3 of the shift and word registers high as VDDT comes up
* A SPICE latch powers up at zero, so without these a missing reset would pass. The capacitors
* stand for the offset of an unlucky latch on silicon and exist in this bench only. .ic cannot do
* it, because a forced node in an unpowered cell feeds VDDT in the operating point. The flop
* names are those of build/ctrl_gates.spice (x_10_ to x_13_ hold shift bits 0 to 3, x_02_ to
* x_05_ word bits 0 to 3). With on bits high and off bits low a leftover word turns every block on.
ctilt_shift0 xdut.vddt xdut.xctrl.x_10_.net5 5f
ctilt_shift1 xdut.vddt xdut.xctrl.x_11_.net5 5f
ctilt_shift2 xdut.vddt xdut.xctrl.x_12_.net5 5f
ctilt_shift3 xdut.vddt xdut.xctrl.x_13_.net5 5f
ctilt_word0 xdut.vddt xdut.xctrl.x_02_.net5 5f
ctilt_word1 xdut.vddt xdut.xctrl.x_03_.net5 5f
ctilt_word2 xdut.vddt xdut.xctrl.x_04_.net5 5f
ctilt_word3 xdut.vddt xdut.xctrl.x_05_.net5 5f

.control
option method=gear reltol=1e-4
save v(vdd) v(xdut.vddt) v(xdut.rstn) v(xdut.valid) v(xdut.gm_en) v(xdut.sw_en) v(xdut.lo_run)
+ v(xdut.w_mon_en) v(xdut.w_gm_on) v(xdut.w_sw_on) v(xdut.w_lo_on)
+ v(xdut.w_gm_off) v(xdut.w_sw_off) v(xdut.w_lo_hold) v(xdut.w_lo_phase)
+ v(xdut.xctrl.x_10_.net5) v(xdut.xctrl.x_11_.net5) v(xdut.xctrl.x_12_.net5) v(xdut.xctrl.x_13_.net5)
+ v(xdut.xctrl.x_02_.net5) v(xdut.xctrl.x_03_.net5) v(xdut.xctrl.x_04_.net5) v(xdut.xctrl.x_05_.net5)
* Run a fast and a slow TRSTN edge, each from power-up
let errors = 0
let missing = 0
foreach edge 1 80
  let trise_s = $edge * 1e-9
  alterparam trise = $&trise_s
  reset
  tran 0.1n 360n
  echo "trstn_powerup: simulated with a $edge ns edge"

  * Read the supply
  let supply = -99
  meas tran supply find v(vdd) at=100n
  if supply < -1
    let missing = missing + 1
    let supply = 1.2
  end
  let vddt_threshold = 0.9 * supply
  let rstn_threshold = 0.5 * supply

  * Check that the test word is unpowered while TRSTN is low
  * A failed meas keeps the value from before, so each one starts from a level that no node can have.
  let vddt_low = -99
  meas tran vddt_low find v(xdut.vddt) at=190n
  if vddt_low < -1
    let missing = missing + 1
  else
    if vddt_low > 0.2 * supply
      let errors = errors + 1
      echo "error: VDDT at $&vddt_low V while TRSTN is low"
    end
  end

  * Check that the reset is released only after VDDT is up
  let vddt_up = -99
  let rstn_release = -99
  meas tran vddt_up when v(xdut.vddt)=$&vddt_threshold rise=1
  meas tran rstn_release when v(xdut.rstn)=$&rstn_threshold rise=1
  if vddt_up < 0
    let missing = missing + 1
  else
    if rstn_release < 0
      let missing = missing + 1
    else
      let reset_margin_ns = 1e9 * (rstn_release - vddt_up)
      echo "reset_margin_edge{$edge}_ns = $&reset_margin_ns"
      if rstn_release < vddt_up
        let errors = errors + 1
        echo "error: reset released before VDDT is up"
      end
    end
  end

  * Check that every tilted node exists, so a renamed flop cannot silently drop its capacitor
  foreach flop x_10_ x_11_ x_12_ x_13_ x_02_ x_03_ x_04_ x_05_
    let tilt_level = -99
    meas tran tilt_level find v(xdut.xctrl.{$flop}.net5) at=350n
    if tilt_level < -1
      let missing = missing + 1
      echo "no storage node in flop $flop"
    end
  end

  * Check that the blocks stay off before the strobe, whatever the word holds
  foreach pin gm_en sw_en lo_run
    let level = -99
    meas tran level find v(xdut.$pin) at=290n
    if level < -1
      let missing = missing + 1
    else
      if level > 0.1 * supply
        let errors = errors + 1
        echo "error: $pin at $&level V before the strobe"
      end
    end
  end

  * Check that the strobe was recorded
  let valid_level = -99
  meas tran valid_level find v(xdut.valid) at=350n
  if valid_level < -1
    let missing = missing + 1
  else
    if valid_level < 0.9 * supply
      let errors = errors + 1
      echo "error: load strobe not recorded"
    end
  end

  * Compare every word output and block enable with its reset value, low
  foreach pin w_mon_en w_gm_on w_sw_on w_lo_on w_gm_off w_sw_off w_lo_hold w_lo_phase gm_en sw_en lo_run
    let level = -99
    meas tran level find v(xdut.$pin) at=350n
    if level < -1
      let missing = missing + 1
    else
      if level > 0.1 * supply
        let errors = errors + 1
        echo "error: $pin at $&level V after the strobe"
      end
    end
  end
end

* Report, and fail on any measure that found nothing
if missing > 0
  echo "trstn_powerup: $&missing measures found no value"
  quit 1
end
echo "powerup_errors = $&errors"
.endc
.end
