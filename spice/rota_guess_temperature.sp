* rota guess temperature

* infer the temperature of the guesses
* The operating point guesses of the core and the buffer follow the temperature. A bench that
* knows its temperature sets rota_op_temp with alterparam and reset. Otherwise the corner is
* inferred from VDD (1.08 V at -40 C, 1.32 V at 85 C).
.param rota_op_temp={vdd < 1.2 ? 27+(vdd-1.2)*558.33 : 27+(vdd-1.2)*483.33}
.param dtemp={rota_op_temp-27}
