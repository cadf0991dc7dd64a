DC conversion at 0 FS from a 1 kOhm source
.param level=0
.include $ROOT/benches/dc.spice
.end
