cell repeated_leaf
inputs A B
pulldown {parallel {series A B} A}
