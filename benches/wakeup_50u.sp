* wakeup_50u.sp  wake-up of the whole front end at 50 uA input
.param iwake=50u
.include include/wakeup_body.spice
