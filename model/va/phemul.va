`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level of x against a threshold, 0 to 1 over a few widths.
`define LEVEL(x, threshold, width) (0.5 * (1 + tanh(((x) - (threshold)) / (width))))

`include "phemul_ring.va"
`include "phemul_buffer.va"
`include "phemul_pump.va"
`include "phemul_filter.va"
`include "phemul_bias_source.va"
`include "phemul_driver.va"
