# Summary that does not add up
puts "basic.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t0"
