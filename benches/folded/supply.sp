../supply.sp