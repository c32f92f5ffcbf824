* mod32.sp  whole modulator for 32 lead-in cycles and one more, for CPU time
.include mod.sp
.param record=1
