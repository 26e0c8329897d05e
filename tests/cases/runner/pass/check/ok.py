# Passing check
print("ok")
