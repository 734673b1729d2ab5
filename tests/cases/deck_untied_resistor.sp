* untied
{tie}vpad pad 0 0
r1 pad 0 1k
.end
