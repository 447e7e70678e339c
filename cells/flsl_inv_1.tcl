cell flsl_inv_1
inputs A
pulldown A
