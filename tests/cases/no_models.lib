* An empty `tt` section: the linear stand-in cells of tests/test_pins.py and tests/test_power.py
* use no device models, so their decks load in milliseconds instead of ~10 s.
.lib tt
.endl tt
