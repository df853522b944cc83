* Two sections that load different files, in the mixed case and quoting of the kit's libraries
.LIB first
  .INCLUDE "pool_first.lib"
.ENDL first

.lib second
  .inc 'pool_second.lib'
.endl second
