sdm_dc_reltol_1e3: modulator at a dc input, 300 cycles, reltol 1e-3
.include sdm_dc_reltol.inc
.option reltol=1e-3
.end
