../calsw.sp