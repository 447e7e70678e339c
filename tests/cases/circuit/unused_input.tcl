cell unused_input
inputs A B
pulldown A
