int1_chop_reltol_1e3: first integrator step, and steps of each sign in each chop state, all at reltol 1e-3
.include int1_step_reltol.inc
.option reltol=1e-3
.save v(chp) v(chn)

* each reset restores the deck's own reltol, so the chop steps run at 1e-3 as the single step does
.control
alterparam cycles = 4
alterparam long = 1u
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
    run
    wrdata chop_{$name}_{$kind}.txt v(clk) v(outp) v(outn) v(chp) v(chn)
  end
end
.endc
.end
