* The drawn core and its blocks; signoff supplies its own copy of bagwick_core, extracted once it is drawn
.include $ROOT/spice/lna.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/detector.spice
.include $ROOT/spice/refmux.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/bagwick_core.spice
