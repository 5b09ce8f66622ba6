../latch.sp