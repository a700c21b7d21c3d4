* The levels above the leaf blocks, the lumped inductors and the board
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/bagwick_core.spice
.include $ROOT/spice/bagwick.spice
.include $ROOT/bench/board.spice
