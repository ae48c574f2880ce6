# Pin sides

# Keep the comparator, the clock and the code on one edge, so that the seven flops
# that take cmp and drive the code sit close to all three.
set_io_pin_constraint -pin_names {clk cmp code[0] code[1] code[2] code[3] code[4]} -region bottom:*
set_io_pin_constraint -pin_names {rst_n done} -region top:*
