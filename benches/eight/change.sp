../change.sp