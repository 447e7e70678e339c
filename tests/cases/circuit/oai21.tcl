# oai21 written over several lines
cell oai21
inputs A1 A2 \
    B1
pulldown {
    series {parallel {A1} A2} B1
}
