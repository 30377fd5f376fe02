# Controller flow: reset removal missed at the slow corner

## Symptom

Once `runs/min-period.md` gave 4.375 ns at tt, `flow/run.sh` took that as the controller's clock,
and the CI run's `flow` bench read a hold slack of -0.226 ns at the slow corner (0.403 ns at
5.75 ns). The worst path is RST_N through its input buffer to the RESET_B pins of 39 flops: the
removal check wants the reset to arrive 0.87 ns after the capture clock, and it arrives 0.23 ns
too early.

## Cause

The post-CTS timing repair found the 39 endpoints and inserted no buffer. It keeps every setup
path above its margin, and a buffer on the reset net took some of it at this clock.

## Fix

`flow/post_cts.tcl` runs a second hold pass that may spend setup margin. It inserted one buffer,
and the finished design has a hold slack of 0.400 ns slow and 0.062 ns fast, with a setup slack of
0.407 ns slow and 1.517 ns fast (`flow/run.sh build/flowtry`, 4.375 ns). The finished design's
reports still judge every setup path.
