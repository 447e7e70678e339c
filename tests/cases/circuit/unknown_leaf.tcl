cell unknown_leaf
inputs A B
pulldown {series A C}
