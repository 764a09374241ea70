* broken deck: the included file does not exist
.include nonexistent_kit_file.spice
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
.endc
.end
