../span.sp