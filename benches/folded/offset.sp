../offset.sp