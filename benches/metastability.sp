slice metastability, resolve time against overdrive from the balance point

.include $ROOT/benches/slice_drive.inc

* INPUT
* Full scale on the far side for three edges, then the test level from 0.87 ns before the edge of
* 23.5 ns to the end of the run (side = 1 comes from full scale low). The level is 3 mV below the
* tap, plus count steps of 11.4 nV, plus an overdrive. The count carries the bisection, since a
* number passed through the control language keeps only six digits.
.param vtap=1.4 side=1 count=262144 overdrive=0
.param bisection_step={6m/524288}
vsig sig 0 pwl(0 0 1n {1.4-side*0.2} 22.6n {1.4-side*0.2} 22.63n {vtap-3m+count*bisection_step+overdrive})
rsig sig vin 25

* DUT
xdut vin rlo rhi ck1 ckb1 vbn1 vcc vdd_d 0 q slice
* encoder input and wiring
cq q 0 50f

.save v(q) v(ck1) v(ckb1) v(vdd_d) v(rhi) v(vin) v(xdut.mp) v(xdut.mn)

.control
set num_threads=1
* The first pass finds the tap and the tree's delay, so that every edge falls at 0.5 ns + k ns.
tran 10p 20n
meas tran tap avg v(rhi) from=18n to=20n
meas tran edge when v(ck1)=v(ckb1) rise=1 from=18n
let delay = edge - 18.1n
* The tap passed on keeps six digits, so the balance printed adds back what they lose.
set vtap = "$&tap"
let rounding = $vtap - tap
set rounding = "$&rounding"
alterparam vtap = $vtap
alterparam lag = $&delay

* benches/metastability.py keeps one side of this list in each of its two ngspice runs.
foreach side 1 -1
  if $side gt 0
    set dir = rise
  else
    set dir = fall
  end
  alterparam side = $side

  * BALANCE POINT
  * 19 halvings of the 6 mV around the tap leave 11.4 nV. The decision is read at q just before
  * the next edge, when the slave has held it for half a period.
  alterparam overdrive = 0
  set low = 0
  set high = 524288
  repeat 19
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam count = $middle
    reset
    tran 5p 24.5n
    let half = mean(v(vdd_d))/2
    meas tran decided find v(q) at=24.45n
    let input = v(vin) - v(rhi)
    meas tran input_at_edge avg input from=23.2n to=23.45n
    set input_at_edge = "$&input_at_edge"
    if decided gt half
      set high = $middle
    else
      set low = $middle
    end
  end
  * A balance outside the 6 mV leaves one end unmoved, and the run then prints no balance.
  let balance_mv = 1000*($rounding - 3m + ($low + 0.5)*6m/524288)
  let input_mv = 1000*$input_at_edge
  let bracket_nv = 1e9*6m/524288
  if $low gt 0
    if $high lt 524288
      echo balance_{$dir}_mv = $&balance_mv
    end
  end
  echo balance_{$dir}_input_mv = $&input_mv
  echo balance_{$dir}_bracket_nv = $&bracket_nv
  set balance_low = $low

  * OVERDRIVE
  * Half a bisection step puts the level on the middle of the last bracket.
  alterparam count = $balance_low
  foreach od 3m 1m 300u 100u 30u 10u 3u 1u 300n
    let overdrive = 0.5*6m/524288 + $side*$od
    set overdrive = "$&overdrive"
    alterparam overdrive = $overdrive
    reset
    tran 5p 24.5n
    let half = mean(v(vdd_d))/2
    let settled = mean(v(vdd_d))*(0.5 + 0.4*$side)
    let master = $side*(v(xdut.mp) - v(xdut.mn))
    meas tran edge_at when v(ck1)=$&half rise=1 from=23.3n
    meas tran q_at when v(q)=$&settled cross=1 from=23.3n
    let resolve_ns = 1e9*(q_at - edge_at)
    echo resolve_{$dir}_{$od}v_ns = $&resolve_ns
    * At fast_hot the master still lies below 60 mV at the smallest overdrives when the clock
    * falls and returns it to tracking, and the slave decides. A failed measure keeps its old
    * value, so the zero set first leaves that master time out.
    let master_at = 0
    meas tran master_at when master=60m cross=1 from=23.3n to=24n
    if master_at gt 0
      let master_ns = 1e9*(master_at - edge_at)
      echo master_{$dir}_{$od}v_ns = $&master_ns
    end
  end

  * CHECKS
  * The balance point moves by tenths of a microvolt with the step and the tolerance, which is a
  * large share of the smallest overdrive, so each check finds its own balance within 3 uV of the
  * sweep's, 9 halvings down to the same 11.4 nV, and then runs 10 uV and the smallest overdrive.
  * Check 1 is reltol 1e-6 at 5 ps, check 2 is 2 ps steps at reltol 1e-4. The option is set
  * after each reset, which restores the deck's options.
  foreach check 1 2
    if $check eq 1
      set suffix = "reltol"
      set tstep = 5p
    else
      set suffix = "2ps"
      set tstep = 2p
    end
    alterparam overdrive = 0
    let low = $balance_low - 256
    let high = $balance_low + 256
    set low = "$&low"
    set high = "$&high"
    set bottom = $low
    set top = $high
    repeat 9
      let middle = ($low + $high)/2
      set middle = "$&middle"
      alterparam count = $middle
      reset
      if $check eq 1
        option reltol=1e-6
      end
      tran $tstep 24.5n
      let half = mean(v(vdd_d))/2
      meas tran decided find v(q) at=24.45n
      if decided gt half
        set high = $middle
      else
        set low = $middle
      end
    end
    let balance_mv = 1000*($rounding - 3m + ($low + 0.5)*6m/524288)
    if $low gt $bottom
      if $high lt $top
        echo balance_{$dir}_{$suffix}_mv = $&balance_mv
      end
    end
    alterparam count = $low
    foreach od 10u 300n
      let overdrive = 0.5*6m/524288 + $side*$od
      set overdrive = "$&overdrive"
      alterparam overdrive = $overdrive
      reset
      if $check eq 1
        option reltol=1e-6
      end
      tran $tstep 24.5n
      let half = mean(v(vdd_d))/2
      let settled = mean(v(vdd_d))*(0.5 + 0.4*$side)
      meas tran edge_at when v(ck1)=$&half rise=1 from=23.3n
      meas tran q_at when v(q)=$&settled cross=1 from=23.3n
      let resolve_ns = 1e9*(q_at - edge_at)
      echo resolve_{$dir}_{$od}v_{$suffix}_ns = $&resolve_ns
    end
  end
end
.endc

.end
