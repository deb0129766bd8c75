* Circuit with hand-over load

.include benches/external_clock.inc

* circuit, with a sense source on its output
xtop vin clk out_pin ready 0 firkick
Vsense_out out out_pin 0

* main converter enable input, powered from OUT
xenable enable ready out 0 sg13g2_inv_1
