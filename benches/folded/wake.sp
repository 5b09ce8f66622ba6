../wake.sp