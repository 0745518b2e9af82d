../selected.sp