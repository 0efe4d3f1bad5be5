* channel netlists
.include ../build/cells/preamp.spice
.include ../build/cells/gmcell.spice
.include ../build/cells/gilbert.spice
.include ../build/cells/cmfb.spice
.include ../build/cells/capbank.spice
.include ../build/cells/biasgen.spice
.include ../build/cells/boostctl.spice
.include ../cells/filter.sp
.include ../cells/cumgm.sp
