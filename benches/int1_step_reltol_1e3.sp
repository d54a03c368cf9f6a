int1_step_reltol_1e3: first integrator, 0.4 V output step in one phase 2, reltol 1e-3
.include int1_step_reltol.inc
.option reltol=1e-3
.end
