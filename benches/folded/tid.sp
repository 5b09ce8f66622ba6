../tid.sp