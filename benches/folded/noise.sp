../noise.sp