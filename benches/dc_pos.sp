DC conversion at +0.7 FS from a 1 kOhm source
.param level=0.14
.include $ROOT/benches/dc.spice
.end
