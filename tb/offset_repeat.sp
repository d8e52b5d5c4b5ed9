* sram32x8 sense amplifier offset bisected twice on one mismatch draw
.include offset_fixture.sp
.control
let passes = 2
.endc
.include offset_search.sp
.end
