.include ../cells/coil.sp
.include ../cells/lna.sp
.include ../cells/rf_balun.sp
.include ../cells/mixer.sp
.include ../cells/core.sp
.include ../cells/lo_balun.sp
.include ../cells/bias.sp
.include ../cells/nemix.sp
