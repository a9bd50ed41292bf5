* written by tools/fit_line.py (make line) from the line bench at tt, fast mode, 3.3 V
* seven-point fit, largest deviation 0.058 C
.param line_slope=2.52802889e-03 line_offset=3.67454420e-01 duty_nominal=4.35818517e-01
