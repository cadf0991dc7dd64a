Conversion at +1.04 FS through the electrode model
.param direction=1
.include $ROOT/benches/range.spice
.end
