* wakeup_200n.sp  wake-up of the whole front end at 200 nA input
.param iwake=200n
.include include/wakeup_body.spice
