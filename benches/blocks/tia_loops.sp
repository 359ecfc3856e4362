TIA differential and common-mode loop stability, loops only
* The loop-gain runs of benches/stability.sp without its step transient, which
* takes too long on the core's extraction with wire resistance
.include $ROOT/benches/stability.inc
.end
