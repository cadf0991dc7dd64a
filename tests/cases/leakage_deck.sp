Register in the leakage bench's place
.include logic.spice
.include state.spice

vsupply vddlogic 0 1.2
xlogic clk por_n d4 d3 d2 d1 d0
+ word_valid vddlogic 0 register
.end
