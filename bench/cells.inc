* The macro's leaf blocks; signoff supplies its own copies of these
.include $ROOT/spice/lna.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/detector.spice
.include $ROOT/spice/refmux.spice
.include $ROOT/spice/comparator.spice
