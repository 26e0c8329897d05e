# Garbled summary
puts "basic.test:\tTotal\t2\tPassed\ttwo\tSkipped\t0\tFailed\t0"
