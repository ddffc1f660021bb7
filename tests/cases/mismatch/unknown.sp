* unknown cell
X1 a b nocell
