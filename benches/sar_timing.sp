Routed SAR code delay at the paired Liberty corner
.include $ROOT/benches/sar_timing.inc

.csparam code_delay={sar_code_delay}
.csparam logic_supply={vdd_logic}

* a load, so that the operating point has a circuit to solve
rload vdd_logic 0 10k

.control
op
let code_delay_ns = 1e9*code_delay
let vdd_logic_v = logic_supply
echo "code_delay_ns = $&code_delay_ns"
echo "vdd_logic_v = $&vdd_logic_v"
.endc
.end
