# Flow: hold figure from a check on EN

## Seen

The flow gave a worst hold slack of 0.089 ns at the fast corner on the path from TEST_FREEZE through the freeze multiplexer and the decoder to EN3. The constraints set a minimum output delay of 0 ns on every EN output, so the timer held EN to a hold check against CLK_ROT, while the comment beside it said that the analog block has no hold requirement. The extracted wires were also scaled by 1.11 at the slow corner and 0.89 at the fast corner, and no file of the PDK or of the flow's platform gives those factors.

## Cause

The buffer takes EN with no clock of its own. It starts a crossfade on each EN edge, so an EN edge that follows CLK_ROT early can't be missed, and only the settling of EN before the next rising edge matters. The hold check on EN therefore measured nothing that the design needs. The PDK's reference extraction rules (IHP_rcx_patterns.rules, the same file as the platform's RCX_RULES) are nominal and have no RC corners. The PDK also ships minimum and maximum rule sets generated with Magic, but its own LibreLane settings keep them commented out and offer them only as a trial.

## Fix

The constraints keep the 100 ns maximum output delay on EN, set no minimum one, and state a hold exception on every output with its reason. Hold is checked on the flops alone, including the test pins' path into the count, which may change at the clock edge itself. The report extracts once with the reference rules and reads the same unscaled extraction at both corners, and it prints the worst hold path of each corner.

With these constraints `make flow` gave a setup slack of 19.63 ns (slow corner, RST_N to the first synchronizer flop under its 20 ns bound), a hold slack of 0.258 ns (fast corner, TEST_FREEZE through the hold buffer that the flow inserted to the D pin of count[0]) and no routing or antenna violation. Extracting the slow corner with the Magic maximum rules and the fast corner with the minimum rules moved setup by less than 0.01 ns and the worst hold slack to 0.270 ns, so the choice of rule set does not bear on either row.
