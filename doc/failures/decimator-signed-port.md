# Decimator netlist refused by the timer

Synthesised with Yosys's default read_verilog, the decimator's netlist declared its port as `output signed
[21:0] data`, which OpenROAD's netlist reader rejected (STA-0171), so the flow stopped after synthesis. The flow
now reads the RTL through the slang frontend (SYNTH_HDL_FRONTEND = slang in flow/config.mk), whose netlist
carries a plain port, and .ci/run checks that the frontend is present.
