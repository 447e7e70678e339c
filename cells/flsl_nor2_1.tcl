cell flsl_nor2_1
inputs A B
pulldown {parallel A B}
