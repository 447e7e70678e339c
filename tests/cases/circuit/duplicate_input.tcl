cell duplicate_input
inputs A B A
pulldown {series A B}
