# Layout: follower gate left open by an erase

## Cause

The first LVS of the pixel found the follower's gate on a net of its own, apart from FD. The script placed the follower's gate contact (poly, li and mcon) and then cut a hole in the met1 ground plate around it with `erase metal1`. Magic counts an mcon as part of metal1, so the erase removed the contact as well, and the later via1 and met1 pad landed on li with nothing below them.

## Fix

The mcon is now placed after the hole is cut, and `layout/pixel.tcl` says why next to the erase. LVS of the pixel then matched.
