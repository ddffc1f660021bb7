* wrong port count
X1 a b c block
