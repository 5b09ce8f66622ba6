../loop.sp