../settle.sp