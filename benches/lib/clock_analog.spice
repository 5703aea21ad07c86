* 50 MHz bench clock as an analog pulse with 1 ns edges, into the logic through a bridge
vclk clk_a 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
aclk_bridge [clk_a] [clk] to_logic
