../powerdown.sp