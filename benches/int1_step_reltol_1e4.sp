int1_step_reltol_1e4: first integrator, 0.4 V output step in one phase 2, reltol 1e-4
.include int1_step_reltol.inc
.option reltol=1e-4
.end
