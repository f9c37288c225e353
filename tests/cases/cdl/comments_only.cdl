* a comment
* and another
