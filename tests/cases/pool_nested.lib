* Loaded only through pool_first.lib
.param nested_width = 2.0
