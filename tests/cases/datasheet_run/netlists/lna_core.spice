* Stands in for the extracted core of a run: the table reader looks only at this file's name.
