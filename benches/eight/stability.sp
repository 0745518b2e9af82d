../stability.sp