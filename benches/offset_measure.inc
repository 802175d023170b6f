* ===========================================================================
* offset_measure.inc  Bisection for the flip point of mlsa
* ===========================================================================
* Included by benches/offset.sp, and by tests/measure/offset_known.sp with a
* comparator of known offset in place of mlsa.
.control
set num_threads=1
save v(xdut.outp) v(xdut.outn)

* ---------------------------------------------------------------------------
* Bisection from 64 mV down to 0.25 mV
* ---------------------------------------------------------------------------
* Vectors that outlive a trial are kept in the const plot, since every
* tran opens a plot of its own.
let x = 0
let step = 64m
let trial = 0
let slow = 0
let valid = 1
let dec = 0
while trial < 9
  alterparam vtrial = $&x
  reset

  * A trial near the flip point may still be metastable 1 ns into the sense
  * phase: it gets 2 ns more, and then its sign decides, which is right to
  * within the step of that trial.
  let dec = 0
  foreach stop 4.3n 6.3n
    if abs(dec) < 0.6
      if $stop = 6.3n
        let slow = slow + 1
      end
      * A 10 ps step gave the same flip point as 2 ps on the three samples
      * compared, at 40 % of the CPU time.
      tran 10p $stop
      let vout = v(xdut.outp) - v(xdut.outn)
      let vlast = vout[length(vout) - 1]
      set decision = $&vlast
      setplot const
      let dec = $decision
    end
  end

  * An amplifier that has not moved at all after 3 ns is broken, not
  * metastable: the search is void.
  if abs(dec) < 10m
    let valid = 0
  end
  if trial = 0
    let dvt_first = @n.xmn_probe.nsg13_lv_nmos[delvto]
  end
  let dvt_last = @n.xmn_probe.nsg13_lv_nmos[delvto]
  if dec > 0
    let x = x - step
  else
    let x = x + step
  end
  let step = step / 2
  let trial = trial + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* A flip point at the end of the range lies outside it.
if abs(x) > 127m
  let valid = 0
end
if valid = 1
  let vos_mv = x * 1e3
  echo "vos_mv = $&vos_mv"
else
  echo "offset search void: no flip point within 128 mV, or no decision"
end
echo "slow_trials = $&slow"
echo "probe device delvto, first and last trial: $&dvt_first $&dvt_last"
let mismatch_change_uv = abs(dvt_last - dvt_first) * 1e6
echo "mismatch_change_uv = $&mismatch_change_uv"
.endc
