* External clock, 100 ns edges through 100 kOhm
Vclk clk_source 0 PULSE(0 {vdd} {clk_delay} 100n 100n 4.9u 10u)
Rclk clk_source clk 100k
