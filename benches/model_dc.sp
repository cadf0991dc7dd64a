DC conversion at +0.35 FS from a 1 kOhm source, for the model's DC agreement
.param level=0.07
.include $ROOT/benches/dc.spice
.end
