* sram32x8 sense amplifier input offset, one bisection a sample
.include offset_fixture.sp
.control
let passes = 1
.endc
.include offset_search.sp
.end
