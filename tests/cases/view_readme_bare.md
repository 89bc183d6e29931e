# readme without markers
