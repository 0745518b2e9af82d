../change_deadband.sp