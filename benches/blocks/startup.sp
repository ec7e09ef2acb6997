* startup placeholder
.control
set num_threads=1
echo hello
.endc
.end
