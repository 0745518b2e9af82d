../quiescent.sp