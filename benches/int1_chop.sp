int1_chop: first integrator step, and steps of each sign in each chop state
.include int1_step.inc
.param sign=1 chopstart={period}

.save v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n) v(chp) v(chn)
.tran 0.2n {cycles*period+long+100n} 0 1n

* The chop states differ by a few parts in 1e5 of the step, so those runs take reltol 1e-6. Options set here are
* set again after each reset, which restores the deck's own.
.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)

* The chop runs step after four cycles and end 1 us into the long phase 2. With ten cycles and 2 us, two of the
* four corners passed the 15-minute time-out while CI's runs shared the machine. Four cycles keep the parity of
* the chop toggles, so state a stays straight and b crossed.
alterparam cycles = 4
alterparam long = 1u

* state 1 is a, the straight chopper, and state 2 is b, the crossed one
foreach state 1 2
  if $state = 1
    alterparam chopstart = 781.25n
    set name = a
  else
    alterparam chopstart = 390.625n
    set name = b
  end
  foreach sign 1 -1
    if $sign = 1
      set kind = pos
    else
      set kind = neg
    end
    alterparam sign = $sign
    reset
    option reltol=1e-6
    run
    wrdata chop_{$name}_{$kind}.txt v(clk) v(outp) v(outn) v(chp) v(chn)
  end
end
.endc
.end
