* phases sample operating point without the ring's start levels
{{circuit}}
.control
op
print all
print {{names}}
.endc
.end
