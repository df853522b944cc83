* Loaded by section first of pool_models.lib, and loads pool_nested.lib from its own folder
.param first_width = 1.0
.Include pool_nested.lib
