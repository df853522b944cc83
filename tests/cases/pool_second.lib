* Loaded by section second of pool_models.lib only
.param second_width = 3.0
