* fda bench fixture: the stage with its gain pins held at a fixed code
.include $ROOT/benches/stage.spice
.include $ROOT/benches/pins.spice

Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain={gain}
