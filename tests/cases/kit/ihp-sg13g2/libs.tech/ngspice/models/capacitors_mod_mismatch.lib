* Test copy of the MIM area mismatch line of the kit's capacitor mismatch library
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
