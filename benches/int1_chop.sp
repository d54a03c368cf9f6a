int1_chop: first integrator step, and steps of each sign in each chop state
.include int1_step.inc
.param sign=1 chopstart={period}

.save v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n) v(chp) v(chn)
.tran 0.2n {10*period+long+100n} 0 1n

* The chop states differ by a few parts in 1e5 of the step, so those runs take reltol 1e-6. Options set here are
* set again after each reset, which restores the deck's own.
.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)

foreach state a b
  if $state = a
    alterparam chopstart = 781.25n
  else
    alterparam chopstart = 390.625n
  end
  foreach sign pos neg
    if $sign = pos
      alterparam sign = 1
    else
      alterparam sign = -1
    end
    reset
    option reltol=1e-6
    run
    wrdata chop_{$state}_{$sign}.txt v(clk) v(outp) v(outn) v(chp) v(chn)
  end
end
.endc
.end
