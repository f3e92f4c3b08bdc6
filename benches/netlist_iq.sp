* The I/Q core's cell brings the RF balun and mixer with it, so they are not included here.
.include ../cells/coil.sp
.include ../cells/lna.sp
.include ../cells/iq_core.sp
.include ../cells/lo_balun.sp
.include ../cells/divider.sp
.include ../cells/bias.sp
.include ../cells/nemix_iq.sp
