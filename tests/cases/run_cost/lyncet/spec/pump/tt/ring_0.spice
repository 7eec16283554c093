* Lyncet ring speed
.end
