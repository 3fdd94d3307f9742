Read ring trim search at one corner
.end
