* The levels above the drawn core: the macro, its lumped inductors and gate resistance, and the board
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/bagwick.spice
.include $ROOT/build/layout/gate_resistance.inc
.include $ROOT/bench/board.spice
