cell one_member_parallel
inputs A B
pulldown {series {parallel A} B}
