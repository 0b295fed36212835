* Plain transient of one inverter: one ramp up, one down, a fixed load
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
.options reltol=1e-4

vsupply vdd 0 {vdd}
vin in 0 pwl(0 0 {rise_at} 0 {rise_end} {vdd} {fall_at} {vdd} {fall_end} 0)
xdut out in vdd 0 {name}
cload out 0 {load}

.tran {step} {stop} 0 {step}
.meas tran tplh trig v(in) val={half} fall=1 targ v(out) val={half} rise=1
.meas tran tphl trig v(in) val={half} rise=1 targ v(out) val={half} fall=1
.end
