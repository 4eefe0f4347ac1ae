* a library with two sections
.lib slow
.param extra_slow = 1
.endl slow
.lib fast
.param extra_fast = 1
.endl fast
