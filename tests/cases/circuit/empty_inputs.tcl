cell empty_inputs
inputs
pulldown A
