../wakeup.sp