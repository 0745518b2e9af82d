../dc_error.sp