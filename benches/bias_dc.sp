bias_dc: bias currents into the amplifier diode levels, and vcmi
.include ../spice/bias.spice
vdd vdd 0 {vdd}
iin 0 ibias 10u
rin ibias 0 10meg
vo1 o1 0 {vdd-0.45}
vo2 o2 0 {vdd-0.45}
vo3 o3 0 {vdd-0.45}
x1 vdd 0 ibias o1 o2 o3 vcmi bias
.control
op
let ibn1_ua = -i(vo1)*1e6
let ibn2_ua = -i(vo2)*1e6
let ibn3_ua = -i(vo3)*1e6
let vcmi_v = v(vcmi)
let ibias_v = v(ibias)
print ibn1_ua ibn2_ua ibn3_ua vcmi_v ibias_v
.endc
.end
