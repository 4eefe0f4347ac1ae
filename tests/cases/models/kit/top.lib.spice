* a hand-written stand-in for the kit's combined library: two sections, nested includes
* (quoted and not, .inc and .include, paths relative to the including file), a .lib call
.lib one
.param corner_one=1
.include sub/params.spice
.inc "deeper/models.spice"
.lib sub/extra.lib.spice fast
.endl one

.lib two
.param corner_two=2
.include sub/params.spice
.endl two

.lib loop
.include sub/loop_a.spice
.endl loop

.lib open
.param never_closed=1
