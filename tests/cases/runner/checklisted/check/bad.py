# Failing check
raise SystemExit("mismatch")
