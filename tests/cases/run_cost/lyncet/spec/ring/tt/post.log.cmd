cd /work && true
