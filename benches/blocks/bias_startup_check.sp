* bias_startup_check: known-answer test of the settle measure used in bias_startup (no cell)
* Two currents with known 5 % settling: ia rises as 1 - exp(-(t-10u)/10u) from 10 us, settled at
* 10u + 10u*ln(20) = 39.957 us; ib falls from 2x to 1x as 1 + exp(-(t-20u)/5u) from 20 us, settled at
* 20u + 5u*ln(20) = 34.979 us (approach from above, unequal to ia in the other order).
* The same loop as bias_startup; check_fails counts answers off by more than 0.5 us.
.option num_threads=1
.param vdd=1.8
ba 0 na i = 250n*(1-exp(-max(time-10u,0)/10u))
vma na 0 0
bb 0 nb i = (time > 20u) ? 50n*(1+exp(-max(time-20u,0)/5u)) : 0
vmb nb 0 0
.control
set num_threads=1
tran 0.1u 400u
let fails = 0
let want_a = 39.957
let want_b = 34.979
foreach br a b
  meas tran fin avg i(vm$br) from=380u to=400u
  let tol = 0.05*abs(fin)
  let k = length(time)-1
  while k > 0
    if abs(i(vm$br)[k]-fin) > tol
      break
    end
    let k = k - 1
  end
  if k = 0
    echo "ERROR: vm$br never settled nor started outside the band"
    quit 1
  end
  let tset = time[k+1]*1e6
  echo "t_us_$br = $&tset"
  set wv = "want_$br"
  if abs(tset - $wv) gt 0.5
    let fails = fails + 1
  end
end
echo "check_fails = $&fails"
.endc
.end
