* Includes a file that does not exist
.include pool_absent.lib
